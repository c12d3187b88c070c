# Loop bench: the spur reads the settling tail

The settling run's spur is the reference tone of vctrl over the last 24 locked cycles. The loop is still taking up the phase step there, on the slow R2 C2 mode, and each reference edge still finds 70 to 170 ps of phase error.

This showed when the run was to be cut from 40 locked cycles to 30, because static phase is no longer printed. The CI waveforms of d06f323 were cut at the shorter run's end and measured again:

| corner | 40 cycles (dBc) | 30 cycles (dBc) | 24 cycles (dBc) |
|---|---|---|---|
| tt | -60.1 | -55.1 | -52.3 |
| ss | -65.0 | -61.3 | -59.4 |
| ff | -54.9 | -48.0 | -45.7 |

The measurement already fits an offset and a slope together with the tone, so the drift of vctrl is not what moves the figure. The ripple itself follows the phase error, because every edge's pump pulse is as long as the error. At tt the tone over edges 30 to 54, 40 to 64 and 50 to 74 is 0.61, 0.35 and 0.21 mV, where the mean phase error is 280, 168 and 110 ps, about 2 mV of ripple a nanosecond of error each time. So the figure falls as the loop settles, and the one printed is larger than the locked spur would be.

The run keeps its 40 cycles, so the figure stays comparable with earlier runs and keeps its margin against the row. The step mismatch at ss also takes its largest gap at the run's last edge (7.34 %, against 6.72 % with 30 cycles).
