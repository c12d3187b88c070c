# labon_dutydet: a decision near the threshold follows the one before

When the duty bench's trim search became a walk from a predicted code, its codes moved from the six-step search's by one step in 28 of 60 outputs and by two in three (ff samples 2, 3 and 8), with every trimmed duty still 49.84 to 50.91 %. All but two of the 31 moves go the way the walk comes from (up when its first decision was low), and the detector's decisions show why. At tt, sample 1, the I output held at code 26 for 400 ns read high in all 20 cycles after 103 ns at code 28, with its average 0.084 % of vdd below its reference, and low in all 20 after code 25, with the average 0.078 % below. In the walk at ss, sample 4, the Q output's code 19 read low at the start and high right after code 20.

A scratch run of the detector alone, as the det bench drives it but without mismatch, stepped the input duty by 0.02 % every 100 ns from 49.7 to 50.3 % and back. At tt the decision went high at 50.14 % on the way up and low again at 49.96 % on the way down, and at ff at 50.16 and 49.96 %. So the detector has a hysteresis of 0.14 to 0.18 % of duty at tt and 0.16 to 0.20 % at ff, close to one trim step (0.19 to 0.25 % a code at mid range). A search that approaches the flip from one side ends at that side's edge of the band, and the six-step search, which comes from both sides in turn, ends anywhere in it. The three two-step moves at ff are first reads of the walk, whose history is the run's start rather than a code. The two moves against the walk's way are at ff too: in sample 6 the old search read Q's code 50 high two codes after 52, where the walk read it low after 51, and in sample 10 the old search's own first read, at code 32, read low where the walk read it high after 31.

The cause has not been found. Kickback through the 1 pF average does not hold it by itself, because at tt sample 1 the two held averages differ by only 0.005 %, and the wrong way for it. The NAND latch on op and on loads them differently in its two states, which could give a state-dependent offset, but this has not been tried.

No fix yet. The path moves a trimmed duty by up to two steps (0.44 % for I at ff sample 2), and duty_after_trim is met either way (worst 50.91 %). The note on trim dither takes code k to read low and k + 1 high at balance every time; with the band a code at balance can read either way, depending on the last decision.
