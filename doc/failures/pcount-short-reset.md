# pcount left a short reset in the wrong state

With rst held for a single pout edge, the program counter came out of reset in state 01 and fb rose 1.5 clock periods after release instead of about N. Reset forced only p1, and p2 copies p1 one pout edge later, so one edge in reset left p2 high. The p2 flip-flop now takes rst as well, so one pout edge in reset clears both bits.
