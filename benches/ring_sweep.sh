# Ring f(vctrl) at a list of (band, vctrl) points, with its bias and a load on every tap.
# Sourced by the loop and model benches, which give deck_head, simulate and fail. Writes NAME.txt
# as "band vctrl freq_mhz" lines.
ring_sweep() {
  local name=$1 title=$2 bands=$3 voltages=$4
  cat > $name.sp <<DECK
$(deck_head "$title")
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
.param vc=0.85 bit0=0 bit1=0 bit2=0
Vctrl vctrl 0 {vc}
Vb0 b0 0 {bit0*vdd}
Vb1 b1 0 {bit1*vdd}
Vb2 b2 0 {bit2*vdd}
xbias en ib_ring ib_cp ib_bufi ib_bufq ib_div ib_tap vdd 0 labon_bias
Rcp ib_cp 0 50k
* bias_fast low, as the logic holds it from the search on; the operating point has charged the
* ring's bias filter
xring vctrl b0 b1 b2 ib_ring op0 on0 op1 on1 op2 on2 op3 on3 vdd 0 0 labon_ring
* The three buffers are stood in for by their input stage, which loads the ring alike: at tt
* bands 0, 3 and 7 ran within 0.03 % of the deck with labon_outbuf, at 0.4 of its CPU time.
xtapi op0 on0 ib_bufi vdd 0 labon_tapload
xtapq op2 on2 ib_bufq vdd 0 labon_tapload
xtapd op1 on1 ib_div vdd 0 labon_tapload
xtap op3 on3 ib_tap vdd 0 labon_tapload
* tap 0's swing as a node, for the breakpoints below
Evdiff vdiff 0 op0 on0 1

* The first swings kick ib_ring and the four tap-load bias lines by up to 1.5 mV, and they take
* some 30 ns to creep back. Each is held on 100 pF at its operating point, which is within 0.05 mV
* of its running average, until the first rising crossing after start-up.
Shold ib_ring ib_ring_held hold 0 holdswitch
Chold ib_ring_held 0 100p
Sholdi ib_bufi ib_bufi_held hold 0 holdswitch
Choldi ib_bufi_held 0 100p
Sholdq ib_bufq ib_bufq_held hold 0 holdswitch
Choldq ib_bufq_held 0 100p
Sholdd ib_div ib_div_held hold 0 holdswitch
Choldd ib_div_held 0 100p
Sholdt ib_tap ib_tap_held hold 0 holdswitch
Choldt ib_tap_held 0 100p
Vhold hold 0 1
.model holdswitch sw vt=0.5 vh=0.1 ron=10 roff=1e15

* the ring's balanced DC point is a solution ngspice can sit on, so start from an offset
.ic v(op0)={vdd-0.35} v(on0)={vdd-0.6}
.control
set num_threads=1
compose bandlist values $bands
compose vlist values $voltages
let count = length(bandlist)
let tstop = 60n
let i = 0
while i < count
  let kb = bandlist[i]
  let bb0 = kb - 2 * floor(kb / 2)
  let bb1 = floor(kb / 2) - 2 * floor(kb / 4)
  let bb2 = floor(kb / 4)
  let vnow = vlist[i]
  alterparam bit0 = \$&bb0
  alterparam bit1 = \$&bb1
  alterparam bit2 = \$&bb2
  alterparam vc = \$&vnow
  reset
  alter vhold dc = 1

  * The run pauses at start-up and at every rising crossing after it. It lets the holds go at
  * the first crossing, skips one period, times the next four and ends at their last crossing.
  let done = 0
  let tfrom = 0
  stop when vdiff > 0.4
  tran 20p \$&tstop 0 20p
  delete all
  while done < 6
    let tnow = time[length(time) - 1]
    if tnow >= tstop
      break
    end
    stop when vdiff < 0
    resume
    delete all
    let tnow = time[length(time) - 1]
    if tnow >= tstop
      break
    end
    stop when vdiff > 0
    resume
    delete all
    let done = done + 1
    if done = 1
      alter vhold dc = 0
      let tfrom = time[length(time) - 1]
    end
  end

  let tnow = time[length(time) - 1]
  if tnow < tstop
    meas tran tfirst when vdiff=0 rise=1 from=\$&tfrom
    meas tran tlast when vdiff=0 rise=5 from=\$&tfrom
    let fmhz = 4 / (tlast - tfirst) / 1e6
    echo "point \$&kb \$&vnow \$&fmhz"
  else
    echo "no oscillation at band \$&kb vctrl \$&vnow"
  end
  destroy all
  let i = i + 1
end
.endc
.end
DECK
  simulate $name.sp
  grep '^point ' $name.log | awk '{print $2, $3, $4}' > $name.txt
  [ "$(wc -l < $name.txt)" -eq "$(echo $bands | wc -w)" ] || fail "$name gave $(wc -l < $name.txt) of $(echo $bands | wc -w) points"
}
