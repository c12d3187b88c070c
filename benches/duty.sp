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
* The search's first code puts each output's mean within a code or two of mid-rail, so they start
* close to where it takes them.
.ic v(xdeti.avg)={vdd/2} v(xdeti.m1)={vdd/2} v(xdetq.avg)={vdd/2} v(xdetq.m1)={vdd/2}

.options method=trap
.control
set num_threads=1
save vdd temp clk_i clk_q dhi_i dhi_q xdeti.ref xdetq.ref

* scalars in the constant plot, so that every run sees them; index 0 is I, 1 is Q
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
let duty = 0*vector(2)
let refs = 0*vector(2)
let excess = 0*vector(2)
let start = 0*vector(2)
let code = 0*vector(2)
let above = 0*vector(2)
let first = 0*vector(2)
let done = 0*vector(2)
let held = 0*vector(2)
let top = 0
let bottom = 0
let pass = 0
let reads = 0
let reads_max = 10
let periods = 0
let tstop = 0
let last = 0
let high = 0
let steplen = 0
let tread = 0
let tlast = 0
let n = 0
let m = 0
let k = 0
let j = 0
let bit = 0
let worst = 0

* Each decision is read 3 ns after a clock edge, once the latch (1.4 ns) has resolved, and the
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

* Each pass sets both codes and measures both outputs at a fine step: the duty as the high time
* over the eight periods from 2 ns over their length, and the mean against the detector's
* reference in % of vdd, which is what the comparator weighs. Single pulses move by up to 0.05 %
* of duty at ff with their place between the reference clock's edges, 10 ns apart, so the eight
* periods span that stretch. Pass 0 is mid code, pass 1 a second code for the secant, and pass
* 2 the codes that the walk found.
let refs[0] = 100*v(xdeti.ref)/vh
let refs[1] = 100*v(xdetq.ref)/vh
let code = 32 + 0*vector(2)
let pass = 0
while pass < 3

  * codes onto the trim bits
  let j = 0
  while j < 6
    let bit = vh*(floor(code[0]/2^j) - 2*floor(code[0]/2^(j+1)))
    alter vti$&j dc = $&bit
    let bit = vh*(floor(code[1]/2^j) - 2*floor(code[1]/2^(j+1)))
    alter vtq$&j dc = $&bit
    let j = j + 1
  end

  * duty and mean at these codes; the secant's point needs only four periods
  * The first rise after 2 ns comes by 3.25 ns, so the last one measured comes by 3.25 ns plus
  * the periods. The run stops 150 ps past that, clear of the steps that ngspice fits to its end.
  let periods = 8
  if pass = 1
    let periods = 4
  end
  let last = periods + 1
  let tstop = 3.4e-9 + periods*1.25e-9
  tran 20p $&tstop 0 20p
  let m = 0
  foreach out clk_i clk_q
    let high = 0
    let k = 1
    while k < last
      meas tran rk when v($out)=$&vh/2 rise=$&k from=2n
      meas tran fk when v($out)=$&vh/2 fall=1 from=$&rk
      let high = high + fk - rk
      let k = k + 1
    end
    meas tran rfirst when v($out)=$&vh/2 rise=1 from=2n
    meas tran rlast when v($out)=$&vh/2 rise=$&last from=2n
    meas tran area integ v($out) from=$&rfirst to=$&rlast
    let duty[$&m] = 100*high/(rlast - rfirst)
    let excess[$&m] = 100*area/((rlast - rfirst)*vh) - refs[$&m]
    let m = m + 1
  end
  echo "pass $&pass codes $&code duty $&duty excess $&excess"
  destroy all
  setplot const

  * From mid code, the second code is where a gain of 0.22 % of vdd a code (about the trim's
  * mean gain at tt) would put the mean on the reference, at least 3 codes away so that the
  * secant has a base.
  if pass = 0
    let untrimmed = duty
    let start = excess
    let m = 0
    while m < 2
      let k = floor(-excess[m]/0.22 + 0.5)
      if abs(k) < 3
        let k = 3
        if excess[m] > 0
          let k = -3
        end
      end
      let code[m] = max(0, min(63, 32 + k))
      let m = m + 1
    end
  end

  * The walk starts each output at the code nearest the secant's zero of its mean excess.
  if pass = 1
    let m = 0
    while m < 2
      let k = code[m]
      if (excess[m] - start[m])/(code[m] - 32) > 0.05
        let k = code[m] - excess[m]*(code[m] - 32)/(excess[m] - start[m])
      end
      let code[m] = max(1, min(63, floor(k + 0.5)))
      let m = m + 1
    end

    * Both outputs walk at once, in one transient. Each read takes the detector's decision,
    * moves that output's code one step toward the other decision and resumes the run, so each
    * average starts from its last code as in the part. An output is done when its decision
    * flips, at the code below the flip, which is the six-step search's code when the decisions
    * are monotonic. As in that search code 0 is never tried: a high decision at code 1 ends at
    * 0, and a low one at 63 ends there. A high dhi means duty above 50 %.
    * Near its threshold the detector keeps its last decision over about 0.17 % of duty, so the
    * walk ends at the edge of that band on the side it comes from, up to a step or two from
    * where the six-step search would stop.
    * The walk runs at a 40 ps step, which moves the mean of clk_i by up to 0.12 % of duty
    * against a 20 ps step, under half the trim step. The error grows fast beyond that: 0.3 %
    * at 45 ps and 0.75 % at 50 ps at ff.
    let j = 0
    while j < 6
      let bit = vh*(floor(code[0]/2^j) - 2*floor(code[0]/2^(j+1)))
      alter vti$&j dc = $&bit
      let bit = vh*(floor(code[1]/2^j) - 2*floor(code[1]/2^(j+1)))
      alter vtq$&j dc = $&bit
      let j = j + 1
    end
    let steplen = cycles*20e-9
    let tread = steplen + 3e-9
    let tlast = reads_max*steplen + 4e-9
    let done = 0*vector(2)
    let held = 0*vector(2)
    let reads = 0
    stop when time > $&tread
    tran 40p $&tlast 0 40p
    while reads < reads_max

      * decisions
      let n = length(v(dhi_i))
      let above[0] = 0
      if v(dhi_i)[n-1] > vh/2
        let above[0] = 1
      end
      let above[1] = 0
      if v(dhi_q)[n-1] > vh/2
        let above[1] = 1
      end
      echo "read $&reads codes $&code above $&above"

      * next codes
      foreach o 0 1
        if done[$o] = 0
          if reads = 0
            let first[$o] = above[$o]
          end
          if above[$o] <> first[$o]
            let done[$o] = 1
            if first[$o] = 0
              let code[$o] = code[$o] - 1
            end
          else
            if above[$o] = 0 & code[$o] = 63
              let done[$o] = 1
            end
            if above[$o] = 1 & code[$o] = 1
              let code[$o] = 0
              let done[$o] = 1
            end
            if done[$o] = 0
              let code[$o] = code[$o] + 1 - 2*first[$o]
            end
          end
        end
      end
      let reads = reads + 1
      if done[0] = 1 & done[1] = 1
        break
      end

      let j = 0
      while j < 6
        let bit = vh*(floor(code[0]/2^j) - 2*floor(code[0]/2^(j+1)))
        alter vti$&j dc = $&bit
        let bit = vh*(floor(code[1]/2^j) - 2*floor(code[1]/2^(j+1)))
        alter vtq$&j dc = $&bit
        let j = j + 1
      end

      * A finished output's drive is held at its peak while the other walks on, which spares
      * the time points of its edges. Its own decisions are no longer read.
      let top = dcm + da1
      let bottom = dcm - da1
      if done[0] = 1 & held[0] = 0
        alter @vp1[sin] = [ $&top 0 800e6 0 0 0 ]
        alter @vp3[sin] = [ 0 0 2.4e9 0 0 0 ]
        alter @vn1[sin] = [ $&bottom 0 800e6 0 0 180 ]
        alter @vn3[sin] = [ 0 0 2.4e9 0 0 180 ]
        let held[0] = 1
      end
      if done[1] = 1 & held[1] = 0
        alter @vqp1[sin] = [ $&top 0 800e6 0 0 -90 ]
        alter @vqp3[sin] = [ 0 0 2.4e9 0 0 90 ]
        alter @vqn1[sin] = [ $&bottom 0 800e6 0 0 90 ]
        alter @vqn3[sin] = [ 0 0 2.4e9 0 0 -90 ]
        let held[1] = 1
      end
      let tread = tread + steplen
      delete all
      stop when time > $&tread
      resume
    end

    * A walk that has not flipped by the last read leaves no figure.
    if done[0] = 0 | done[1] = 0
      echo "duty: no flip in $&reads reads, codes $&code"
      quit 1
    end
    echo "walk ended after $&reads reads"
    delete all
    destroy all
    setplot const

    * full drive again for the trimmed run
    alter @vp1[sin] = [ $&dcm $&da1 800e6 0 0 0 ]
    alter @vp3[sin] = [ 0 $&da3 2.4e9 0 0 0 ]
    alter @vn1[sin] = [ $&dcm $&da1 800e6 0 0 180 ]
    alter @vn3[sin] = [ 0 $&da3 2.4e9 0 0 180 ]
    alter @vqp1[sin] = [ $&dcm $&da1 800e6 0 0 -90 ]
    alter @vqp3[sin] = [ 0 $&da3 2.4e9 0 0 90 ]
    alter @vqn1[sin] = [ $&dcm $&da1 800e6 0 0 90 ]
    alter @vqn3[sin] = [ 0 $&da3 2.4e9 0 0 -90 ]
  end

  if pass = 2
    let trimmed = duty
  end
  let pass = pass + 1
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
