labon duty after the detector-driven trim search

* Taps 0 and 2 as labon_ring drives them at 800 MHz, behind 1 kohm: a fundamental and a third
* harmonic that give the ring's common mode, its differential peak and its slope at the crossing,
* as measured on labon_ring at vmid, band 1, with its four tap loads, forced to 800 MHz (table in
* the control section). Tap 2 is tap 0 a quarter period later, so its fundamental lags by 90
* degrees and its third harmonic by 270.
.param cm=1.279 a1=0.365 a3=0.035
Vdd vdd 0 {vdd}
Vp1 p1 0 sin({cm} {a1} 800e6 0 0 0)
Vp3 pi p1 sin(0 {a3} 2.4e9 0 0 0)
Vn1 n1 0 sin({cm} {a1} 800e6 0 0 180)
Vn3 ni n1 sin(0 {a3} 2.4e9 0 0 180)
Rpi pi op0 1k
Rni ni on0 1k
Cpi op0 0 8f
Cni on0 0 8f
Vqp1 qp1 0 sin({cm} {a1} 800e6 0 0 -90)
Vqp3 pq qp1 sin(0 {a3} 2.4e9 0 0 90)
Vqn1 qn1 0 sin({cm} {a1} 800e6 0 0 90)
Vqn3 nq qn1 sin(0 {a3} 2.4e9 0 0 -90)
Rpq pq op2 1k
Rnq nq on2 1k
Cpq op2 0 8f
Cnq on2 0 8f

* temperature, to pick the drive
Btemp temp 0 v=temper

* bias, as in the loop
Ven en 0 {vdd}
Xbias en ib_ring ib_cp ib_bufi ib_bufq ib_div ib_tap vdd 0 labon_bias
Rring ib_ring 0 20k
Rcp ib_cp 0 50k
Rdiv ib_div 0 20k
Rtap ib_tap 0 20k

* buffers under test, each with its own mismatch; the SAR alters these bits
Vti0 ti0 0 0
Vti1 ti1 0 0
Vti2 ti2 0 0
Vti3 ti3 0 0
Vti4 ti4 0 0
Vti5 ti5 0 {vdd}
Xbufi op0 on0 ti0 ti1 ti2 ti3 ti4 ti5 ib_bufi clk_i vdd 0 labon_outbuf
Cli clk_i 0 100f
Vtq0 tq0 0 0
Vtq1 tq1 0 0
Vtq2 tq2 0 0
Vtq3 tq3 0 0
Vtq4 tq4 0 0
Vtq5 tq5 0 {vdd}
Xbufq op2 on2 tq0 tq1 tq2 tq3 tq4 tq5 ib_bufq clk_q vdd 0 labon_outbuf
Clq clk_q 0 100f

* detector on the 50 MHz reference, through an inverter as from the reference buffer
Vck cks 0 pulse({vdd} 0 0 200p 200p 9.8n 20n)
Rck cks ckr 50
Xckn ck ckr 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xckp ck ckr vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Xdeti ck clk_i dhi_i vdd 0 labon_dutydet
Cdi dhi_i 0 5f
Xdetq ck clk_q dhi_q vdd 0 labon_dutydet
Cdq dhi_q 0 5f

* The averages start at mid-rail rather than at the operating point, which saves their settling.
* In the part they have settled at mid code before the search; from mid-rail they move toward the
* same answer, so the first decision has the same sign.
.ic v(xdeti.avg)={vdd/2} v(xdeti.m1)={vdd/2} v(xdetq.avg)={vdd/2} v(xdetq.m1)={vdd/2}

.options method=trap
.control
set num_threads=1
save vdd temp clk_i clk_q dhi_i dhi_q

* scalars in the constant plot, so that all three runs see them; index 0 is I, 1 is Q
let vh = 0
let tc = 0
let known = 0
let cycles = 0
let seg = 0
let w = 0
let dcm = 0
let da1 = 0
let da3 = 0
let untrimmed = 0*vector(2)
let trimmed = 0*vector(2)
let code = 0*vector(2)
let trial = 0*vector(2)
let high = 0
let steplen = 0
let tread = 0
let tlast = 0
let n = 0
let q = 0
let m = 0
let k = 0
let j = 0
let bit = 0
let worst = 0

* Each bit is read 3 ns after a clock edge, once the latch (1.4 ns) has resolved, and the
* next step starts there, so a step of N reference cycles (20 ns) reads the comparator's
* decision from N*20 - 3 ns after its trim change. That must be at least 15 % past the
* detector's decision time from the det bench at the same supply, the worse of -40 and 125 C:
* 81, 101 and 61 ns at 1.8, 1.71 and 1.89 V call for 97, 117 and 77 ns, so steps of 5, 6 and
* 4 cycles (set below). The logic waits 25 cycles.

* Drive table, written by benches/drive_fit.py from benches/ringdrive.sp runs at -40, 27 and 125 C.
* Each supply has the common mode, fundamental and third harmonic of the ring's tap 0 as described
* above. A supply that is no corner's has no drive.
* The step length in cycles goes with the supply.
op
let vh = v(vdd)
let tc = v(temp)
if abs(vh - 1.8) < 0.01
  let cycles = 5
  compose temps values -40 27 125
  compose cms values 1.2197 1.2785 1.3624
  compose a1s values 0.3811 0.3638 0.3169
  compose a3s values 0.0357 0.0351 0.0267
  let known = 1
end
if abs(vh - 1.71) < 0.01
  let cycles = 6
  compose temps values -40 27 125
  compose cms values 1.0458 1.1166 1.2159
  compose a1s values 0.3296 0.3210 0.2896
  compose a3s values 0.0256 0.0229 0.0168
  let known = 1
end
if abs(vh - 1.89) < 0.01
  let cycles = 4
  compose temps values -40 27 125
  compose cms values 1.3773 1.4233 1.4927
  compose a1s values 0.4218 0.3953 0.3421
  compose a3s values 0.0587 0.0558 0.0389
  let known = 1
end
if known = 0
  echo "duty: no drive for vdd $&vh"
  quit 1
end
if tc > temps[1]
  let seg = 1
end
let w = (tc - temps[seg])/(temps[seg+1] - temps[seg])
let dcm = cms[seg] + w*(cms[seg+1] - cms[seg])
let da1 = a1s[seg] + w*(a1s[seg+1] - a1s[seg])
let da3 = a3s[seg] + w*(a3s[seg+1] - a3s[seg])
echo "drive cm $&dcm a1 $&da1 a3 $&da3 at $&tc C"

* The drive goes straight into the sources, which spares a reset and a second reading of the
* netlist and its models.
alter @vp1[sin] = [ $&dcm $&da1 800e6 0 0 0 ]
alter @vp3[sin] = [ 0 $&da3 2.4e9 0 0 0 ]
alter @vn1[sin] = [ $&dcm $&da1 800e6 0 0 180 ]
alter @vn3[sin] = [ 0 $&da3 2.4e9 0 0 180 ]
alter @vqp1[sin] = [ $&dcm $&da1 800e6 0 0 -90 ]
alter @vqp3[sin] = [ 0 $&da3 2.4e9 0 0 90 ]
alter @vqn1[sin] = [ $&dcm $&da1 800e6 0 0 90 ]
alter @vqn3[sin] = [ 0 $&da3 2.4e9 0 0 -90 ]

* Untrimmed duty at mid code, at a fine step: the high time over the eight periods from 2 ns
* over their length. Single pulses move by up to 0.05 % of duty at ff with their place
* between the reference clock's edges, 10 ns apart, so the eight periods span that stretch.
tran 20p 14n 0 20p
let m = 0
foreach out clk_i clk_q
  let high = 0
  let k = 1
  while k < 9
    meas tran rk when v($out)=$&vh/2 rise=$&k from=2n
    meas tran fk when v($out)=$&vh/2 fall=1 from=$&rk
    let high = high + fk - rk
    let k = k + 1
  end
  meas tran r1 when v($out)=$&vh/2 rise=1 from=2n
  meas tran r9 when v($out)=$&vh/2 rise=9 from=2n
  let untrimmed[$&m] = 100*high/(r9 - r1)
  let m = m + 1
end

* SAR on both outputs at once, most significant bit first, in one transient: at each step the
* bits are altered and the run resumes, so each average starts from its last code as in the
* part. A high dhi means duty above 50 %, so that bit is cleared again.
* The search runs at a 40 ps step, which moves the mean of clk_i by up to 0.12 % of duty
* against a 20 ps step, under half the trim step. The error grows fast beyond that: 0.3 % at
* 45 ps and 0.75 % at 50 ps at ff.
let steplen = cycles*20e-9
let tread = steplen + 3e-9
let tlast = 6*steplen + 4e-9
stop when time > $&tread
tran 40p $&tlast 0 40p
let k = 5
while k >= 0
  let n = length(v(dhi_i))
  let q = v(dhi_i)[n-1]
  if q < vh/2
    let code[0] = code[0] + 2^k
  end
  let q = v(dhi_q)[n-1]
  if q < vh/2
    let code[1] = code[1] + 2^k
  end
  echo "bit $&k codes $&code"
  let k = k - 1
  if k >= 0
    let trial = code + 2^k
    let j = 0
    while j < 6
      let bit = vh*(floor(trial[0]/2^j) - 2*floor(trial[0]/2^(j+1)))
      alter vti$&j dc = $&bit
      let bit = vh*(floor(trial[1]/2^j) - 2*floor(trial[1]/2^(j+1)))
      alter vtq$&j dc = $&bit
      let j = j + 1
    end
    let tread = tread + steplen
    delete all
    stop when time > $&tread
    resume
  end
end

* duty at the codes found, at the fine step, over the same periods as the untrimmed duty
delete all
let j = 0
while j < 6
  let bit = vh*(floor(code[0]/2^j) - 2*floor(code[0]/2^(j+1)))
  alter vti$&j dc = $&bit
  let bit = vh*(floor(code[1]/2^j) - 2*floor(code[1]/2^(j+1)))
  alter vtq$&j dc = $&bit
  let j = j + 1
end
tran 20p 14n 0 20p
let m = 0
foreach out clk_i clk_q
  let high = 0
  let k = 1
  while k < 9
    meas tran rk when v($out)=$&vh/2 rise=$&k from=2n
    meas tran fk when v($out)=$&vh/2 fall=1 from=$&rk
    let high = high + fk - rk
    let k = k + 1
  end
  meas tran r1 when v($out)=$&vh/2 rise=1 from=2n
  meas tran r9 when v($out)=$&vh/2 rise=9 from=2n
  let trimmed[$&m] = 100*high/(r9 - r1)
  let m = m + 1
end

* The row's duty is the output farther from 50 %. The untrimmed row's sigma is taken over the
* I output alone, so that each sample gives one draw of one buffer as the row defines it; the Q
* buffer's untrimmed duty is printed beside it, not judged.
let worst = trimmed[0]
if abs(trimmed[1] - 50) > abs(trimmed[0] - 50)
  let worst = trimmed[1]
end
echo "codes $&code"
let j = trimmed[0]
let k = trimmed[1]
echo "duty_i_pct = $&j"
echo "duty_q_pct = $&k"
echo "duty_pct = $&worst"
let j = untrimmed[0]
let k = untrimmed[1]
echo "duty_untrimmed_pct = $&j"
echo "duty_untrimmed_q_pct = $&k"

* own CPU and elapsed time from /proc (in 10 ms ticks), which ngspice gives only as text:
* the backquotes run a shell, and the shell's parent is this ngspice. ngspice lowercases
* the command, so it holds no capitals.
set own = ( `cut -d" " -f4 /proc/self/stat | xargs -Ipp cut -d" " -f4 /proc/pp/stat | xargs -Ipp cat /proc/pp/stat` )
set up = ( `cat /proc/uptime` )
let cpu = ($own[14] + $own[15])/100
let elapsed = $up[1] - $own[22]/100
echo "cpu_s = $&cpu"
echo "elapsed_s = $&elapsed"
.endc
.end
