# Pump reference loop rang and slewed slowly

The amplifier that forces vdd/2 onto the 42-segment pump resistor first rang for about 1 us after en, because (by our estimate) the distributed resistor puts a pole near 10 MHz below the loop crossover. A 0.45 pF capacitor from the PMOS gate to vdd damped it, but the gate then slewed for about 200 ns on the small tail current. The fix is a low-gm input pair (W=1 L=4), a 0.15 pF Miller capacitor to the forced node with a 40 kohm resistor in series to move its zero into the left half plane, and a 5 uA tail for slew rate.
