# Divider: the first fb period after div_rst is short, so the loop closes 4 to 5 ns off

The model's cold-start runs close the loop with fb 3.7 to 5.2 ns ahead of ref at tt (and 2.6 to 5.0 ns at ss), against less than 1 ns wanted at close. The divider deck of the model bench shows why. With div_rst released while ck runs, the first fb edge comes 10.1, 10.0, 10.8, 11.6 and 13.5 ck periods after the release for N = 12 to 16, instead of N. The prescaler is not reset by div_rst and keeps running, so the counters start from wherever its cycle stands, and the first period is 1.5 to 3.5 VCO periods short. The logic releases div_rst on a ref edge and hold one cycle later, so that early fb edge sets the phase error that the loop starts from.

The loop still locks in the model (the lock flag comes 1 to 2 us after close), so the lock time row is met, but acquire starts from a larger error than the sequence plans for. The fix belongs to the divider: let div_rst also hold the prescaler in a known state, so the first fb edge comes N periods after release. Until then the model takes the measured first period from its own divider deck at every corner.

## Fix

A plain reset of the prescaler was not enough, for two reasons. Holding it anywhere stops pout, and the counters reset only on pout edges, so a reset that stops the prescaler at once can leave them in their old state. And the counters take the first pout edge after release as edge 1 of a cycle (the scount was built for this, see "First cycle after reset one clock short for A = 2 and 3"), so the prescaler has to come out of reset at the start of period 0, not at its end. Stopping in 100 would have made the first period a whole prescaler period short.

labon_presc45 now has a rst input, tied to div_rst. A latch in the prescaler takes rst only in state 001 and then forces s1 high, through a foot device shared by the two pull-down branches of the first flip-flop's input stage and a small pull-up beside them. The prescaler then runs on through 100 and 110, so the counters see one pout edge at least a clock after rst rose, and stops in 111 with pout high. 111 leaves through 011 as 110 does, and the latch clears as soon as rst falls, so the first fb edge comes N - 1 periods after the first ck edge that follows the release. With the steady clock-to-fb delay taken off, it lies between N - 1 and N periods after the release, depending only on where the release falls in the ck cycle.

## Measured after the fix

The div bench (`signoff sim signoff/labon.toml div`, schematic) now raises div_rst at 5 ns while the divider runs, holds it one reference cycle, and releases it at two phases of ck half a period apart. The first fb edge, less the steady clock-to-fb delay, comes the following number of ck periods before or after N, the same for every N from 12 to 16 within 0.002.

| corner | release phase 1 | release phase 2 | ratio rows | prescaler at 1.3 GHz |
|---|---|---|---|---|
| tt | -0.79 | -0.29 | met | divides by 4 and 5 |
| ss | -0.78 | -0.28 | met | divides by 4 and 5 |
| ff | -0.80 | -0.30 | met | divides by 4 and 5 |

The old bench released a reset held from power-up, and there the first edge came 3.8 periods early at tt with the delay taken off (8.73 to 12.73 periods for N = 12 to 16 with it). In the model bench's divider deck (`signoff sim signoff/labon.toml model --corner tt`, schematic blocks), now also reset for one reference cycle while running, the first fb edge comes 12.12, 12.97, 13.81, 14.66 and 16.50 ck periods after release for N = 12 to 16, delay included (0.66 ns), against 10.1, 10.0, 10.8, 11.6 and 13.5 in the tables the logic bench carries. A scratch sweep of nine reset entry points over a prescaler period and two release phases, at ss for N = 12, 15 and 16 and at ff for N = 12 and 15, kept the first edge inside one ck period for every entry point. With the reset tied low the prescaler still divides by 4 at 2.3 GHz at ss and fails at 2.5 GHz, as before the change. 

The same model bench run at tt gives a lock time of 7.0 us and a worst close error (fb minus ref at the first edge after hold is released, over every N and eight reference phases) of 1.35 ns, from the model with the schematic blocks' figures, against 3.7 to 5.2 ns before. That is still above the 1 ns planned for the close step. The release is asynchronous to ck, so it alone can put the first edge up to one VCO period early, 1.25 to 1.67 ns over the band. Only a release that lands half a period later on average, such as one taken on the falling ck edge, would bring that under 1 ns; it is not built.
