# labon_outbuf: trim bits not binary

With the steering switches driven to vdd, each switch sat in triode and its sink node followed d1 or d2, so flipping a bit moved about 3 fF of node capacitance from one diode node to the other.
That added a fixed duty shift of about -0.12 % for every bit steered to d1, whatever its weight, and the steps ranged from 0.53 to 0.99 %.
The switch gates now swing only to a mid-rail level (vcas, a res_high_po divider), so the switches work as cascodes and their source nodes stay still.
