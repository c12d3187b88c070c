# Loop bench: the spur reads the settling tail

The settling run's spur is the reference tone of vctrl over the last 24 locked cycles. vctrl is still moving there, on the slow R2 C2 mode after the phase step, and a ramp over a whole number of reference cycles has its own component at the reference frequency. So the figure carries the tail's slope as well as the ripple.

This showed when the run was to be cut from 40 locked cycles to 30, because static phase is no longer printed. The CI waveforms of d06f323 were cut at the shorter run's end and measured again:

| corner | 40 cycles (dBc) | 30 cycles (dBc) | 24 cycles (dBc) |
|---|---|---|---|
| tt | -60.1 | -55.1 | -52.3 |
| ss | -65.0 | -61.3 | -59.4 |
| ff | -54.9 | -48.0 | -45.7 |

The locked counts stay at 20 or more in each case, but the spur is not a settled value at any of these lengths, so the run keeps its 40 cycles and the figure stays comparable with earlier runs. The step mismatch at ss also takes its largest gap at the run's last edge (7.34 %, against 6.72 % with 30 cycles).

The fix belongs in the spur measurement, which should take the linear trend (or the tail's fit) out of vctrl before it reads the tone. With that in place the run can end 24 cycles after lock, which the lock rows' 20 cycles also fit inside.
