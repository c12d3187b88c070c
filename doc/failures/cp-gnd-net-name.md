# Charge pump: a net named gnd shorted the dummy sink switch

The gate net of the dummy-side NMOS steering switch was first called `gnd`, which ngspice takes as the global ground even inside a subcircuit. That switch never turned on, so in idle the sink current had no path, the follower had to absorb the whole source current, the hold levels sat about 90 mV high and the pump drew 0.6 mW. We renamed the four switch-gate nets (`gup`, `gupd`, `gdn`, `gdnd`), after which the hold levels came within 10 mV and power fell to 0.33 mW at tt.
