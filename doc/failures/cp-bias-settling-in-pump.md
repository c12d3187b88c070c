# Charge pump: bias and hold tie settled late from en

The bias bench judged settling at labon_bias's outputs into small diodes, but in the loop ib_cp charges the pump's own bias nodes. With the first pump on ib_cp at ss and 125 C, the UP current at code 7 settled to 1 % in 1545 ns from en and the vmid tie, driven into an empty filter, in 2558 ns. The band search starts after a wait of 64 reference cycles (1280 ns) at most, and that wait must be the measured worst plus 20 %, so the tie had to settle in 1066 ns.

Two causes added up. First, ibias and pbias carried every mirror, the fixed and switched banks and the follower tails, about 7.5 pF and 6 pF of gate at code 7. ib_cp (10 uA) had to slew ibias to its gate voltage before the pmos feed could start on pbias, about 400 ns and 500 ns one after the other. Second, the follower and tie could not hold vcp. From an empty filter, R2 still carries tens of uA into C2 a microsecond after en. The follower's closed-loop output resistance is about 1/(gm x 5) of its input pairs, and with the tie switch it came to about 800 ohm at ss, so vcp sat tens of mV low. Three times the follower tail and a wider tie switch still left the tie at 1592 ns.

We moved the banks onto their own diodes (nbank and pbias), fed at 20 uA from light reference nodes (ibias and pfol, an estimated 0.3 pF and 0.5 pF of gate), and gave the hold its own two-stage driver. The driver senses vcp itself, so the tie switch drop is inside its loop, and it sources up to a few hundred uA. Its Miller capacitor sits behind the output switch, because on vcp it kicked the filter by 5 mV at every hold release (the 10 ns pulse charge read 47 % low). A long pmos on ibias keeps the driver's output device off while the bias is down, because leakage otherwise left its gate at 0.64 V and the driver charged vcp before en.

At ss the tie now settles in 351 ns at 125 C and 385 ns at -40 C, and the UP current at code 7 in 367 ns and 381 ns (the cp bench's settle_tie_ns and settle_up7_ns, run at every corner and both temperature ends).
