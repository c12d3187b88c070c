# osc testbench: periods read during start-up

The first osc testbench timed rising crossings from a fixed 14 ns. Slow bands that started late were timed on their small start-up crossings, which gave readings such as 14 GHz at ss. The frequency also drifts by about 1 % for 10 to 20 ns after start-up while the tail bias settles. The testbench now waits until the differential output first reaches 0.4 V, lets it run for 10 ns more and then times five periods.
