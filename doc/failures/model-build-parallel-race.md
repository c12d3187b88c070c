# Model build: make -j ran Verilator twice into one folder

`make all -j2` failed to link labon_model. The rule that Verilates labon_ctrl names two targets, libVlabon_ctrl.a and libverilated.a, and with plain `:` make treats that as two rules with the same recipe. Under -j both ran at once in build/model/verilated, and one run's half-written library reached the linker.

The rule is now a grouped target (`&:`, GNU make 4.3 and later), so one Verilator run makes both libraries. `make -j4 all` from a clean tree links, and CI, which builds with plain `make all`, is unchanged.
