# duty bench: a 50 ps search step steered the trim wrong at ff

To cut the duty bench's CPU time, the trim search was first run at a 50 ps largest step, with the duty measured afterwards in a short run at 20 ps. At ff sample 1 the search ended at code 27 (49.87 %) where the 20 ps search had found 31 (50.61 %).
The detector averages clk_i, and at ff the mean of clk_i at a 50 ps step came out up to 0.75 % of duty away from the 20 ps figure (code 28: 50.31 against 49.56 %), so the comparator saw a different duty. At 45 ps the error was still 0.3 %.
At 40 ps the mean stays within 0.12 % of the 20 ps figure (codes 20, 28 and 31 at tt and ss, 27, 28 and 31 at ff, sample 1), under half the trim step, so the search now runs at 40 ps.
ngspice's option bypass was tried for the same search and gave 59 % for a duty near 50 % at code 31 at ff, so it is not used.
