# Cold start at ff ends in cal_fail for N = 12 and 13, though band 7 holds both targets

At ff the model's cold starts for N = 12 and N = 13 end in cal_fail on band 7, at every reference phase, so the lock time row gets no figure there. Band 7 does hold both targets inside the control window: 600 MHz at 0.58 V and 650 MHz at 0.73 V. At the vmid tie it runs at about 730 MHz, so the search counts 39 and 36 for the two targets.

The cal_fail rule takes an end band whose count is more than 2 away from 32 as a band that cannot reach the target. Two counts are 6 %, while a band of the ring reaches 20 to 25 % either side of vmid, so the rule refuses cases the band can lock. The ring's band 7 also sits higher at ff than the band plan wants (it reaches down to about 590 MHz at 0.45 V against the planned 540 MHz), which puts the 600 MHz target near the bottom of its reach.

Two fixes are needed together. The cal_fail threshold must follow the band's measured reach (at ff band 7 reaches 600 MHz from a vmid count of up to about 40), or the loop should close on the end band and let the acquire time-out decide. The ring's lowest band must come down to the band plan's 540 MHz at ff, so 600 MHz is held nearer vmid.

With the compensated ring the same rule fails at the other end. At ss band 0 reaches 800 MHz only near the top of the window (895 MHz at 1.25 V), so at the vmid tie it counts more than 2 below 32 for N = 15 and 16 and the search sets cal_fail, and no cold start at ss locks at 750 or 800 MHz. At ff the compensated ring brought band 7 down to 570 MHz at 0.45 V, and N = 13 now locks, but N = 12 still ends in cal_fail. Both cases need the threshold from the band's measured reach, and the band plan's margins at both ends (band 0 at 1.0 GHz at ss, band 7 at 540 MHz at ff).

Fix: an end band that counts more than 2 on the wrong side at vmid is counted once more with the pump's tie at the window side of the target (vhi for band 0, vlo for band 7, through hsel), and cal_fail is set only if it is still more than 2 away there. At ss band 0 at the vhi tie (about 1.0 V) runs near 760 MHz, so N = 16 counts about 30 and N = 15 about 32; at ff band 7 at the vlo tie (about 0.68 V) runs near 570 MHz, so N = 12 counts about 30. With the logic bench's parameter files the model's cold starts lock at every N and start phase: 6.9, 8.2 and 6.6 us worst at tt, ss and ff (`labon_model lock tests/cases/logic/params_CORNER.txt`). The unit bench has a case for each end that keeps its band at the second count and one that still fails there.
