labon output buffer and tap load bench

* Tap 0 as labon_ring drives it at 800 MHz, behind 1 kohm, as in the duty bench: a fundamental
* and a third harmonic with the ring's common mode, differential peak and crossing slope.
.param cm=1.279 a1=0.365 a3=0.035
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vp1 p1 0 sin({cm} {a1} 800e6 0 0 0)
Vp3 sp p1 sin(0 {a3} 2.4e9 0 0 0)
Vn1 n1 0 sin({cm} {a1} 800e6 0 0 180)
Vn3 sn n1 sin(0 {a3} 2.4e9 0 0 180)
Rp sp inp 1k
Rn sn inn 1k
Cp inp 0 8f
Cn inn 0 8f
Btemp temp 0 v=temper
Iib vddb ib 20u
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 {vdd}
* ac sources in series with the pins, for the input capacitance
Vcinp pinp inp dc 0 ac 0
Vcinn pinn inn dc 0 ac 0
Xbuf pinp pinn t0 t1 t2 t3 t4 t5 ib out vddb 0 labon_outbuf
Cload out 0 100f

* tap load biased at the drive's common mode, ac on one input
Vcm cm 0 {cm}
Vact inl cm dc 0 ac 1
Iibt vdd ibt 20u
Xtap inl cm ibt vdd 0 labon_tapload

.options method=trap
.control
set num_threads=1

* Drive table, written by benches/drive_fit.py from benches/ringdrive.sp runs at -40, 27 and 125 C.
* Each supply has the common mode, fundamental and third harmonic of the ring's tap 0 as described
* above. A supply that is no corner's has no drive.
op
let vh = v(vdd)
let tc = v(temp)
let known = 0
if abs(vh - 1.8) < 0.01
  compose temps values -40 27 125
  compose cms values 1.2197 1.2785 1.3624
  compose a1s values 0.3811 0.3638 0.3169
  compose a3s values 0.0357 0.0351 0.0267
  let known = 1
end
if abs(vh - 1.71) < 0.01
  compose temps values -40 27 125
  compose cms values 1.0458 1.1166 1.2159
  compose a1s values 0.3296 0.3210 0.2896
  compose a3s values 0.0256 0.0229 0.0168
  let known = 1
end
if abs(vh - 1.89) < 0.01
  compose temps values -40 27 125
  compose cms values 1.3773 1.4233 1.4927
  compose a1s values 0.4218 0.3953 0.3421
  compose a3s values 0.0587 0.0558 0.0389
  let known = 1
end
if known = 0
  echo "buf: no drive for vdd $&vh"
  quit 1
end
let seg = 0
if tc > temps[1]
  let seg = 1
end
let w = (tc - temps[seg])/(temps[seg+1] - temps[seg])
let dcm = cms[seg] + w*(cms[seg+1] - cms[seg])
let da1 = a1s[seg] + w*(a1s[seg+1] - a1s[seg])
let da3 = a3s[seg] + w*(a3s[seg+1] - a3s[seg])
echo "drive cm $&dcm a1 $&da1 a3 $&da3 at $&tc C"
alterparam cm = $&dcm
alterparam a1 = $&da1
alterparam a3 = $&da3
reset


* duty over trim codes: both ends, mid and every carry, each with its lower neighbour
set vhs = "$&vh"
set cms = "$&dcm"
setplot const
let vh = $vhs
compose codes values 0 1 2 3 4 7 8 15 16 31 32 47 48 62 63
let ncodes = length(codes)
let duty = vector(ncodes)
let i = 0
while i < ncodes
  let c = codes[i]
  let j = 0
  while j < 6
    let bit = vh*(floor(c/2^j) - 2*floor(c/2^(j+1)))
    alter vt$&j dc = $&bit
    let j = j + 1
  end
  let tstop = 7.5e-9
* mid code runs four periods on, for its supply current
  if c = 32
    let tstop = 12e-9
  end
  tran 10p $&tstop 0 10p
  meas tran tr1 when v(out)=$&vh/2 rise=4
  meas tran tf1 when v(out)=$&vh/2 fall=1 from=tr1
  meas tran tr2 when v(out)=$&vh/2 rise=5
  let d = 100*(tf1 - tr1)/(tr2 - tr1)
  echo "code $&c duty $&d"
  let duty[i] = d
  if c = 32
    meas tran xr when v(inp)=v(inn) rise=4
    meas tran orr when v(out)=$&vh/2 rise=1 from=xr
    meas tran tr8 when v(out)=$&vh/2 rise=8
    meas tran ibv avg i(vddb) from=tr1 to=tr8
    let dly = (orr - xr)*1e12
    let pw = -ibv*vh*1e3
    echo "delay_ps = $&dly"
    echo "power_mw = $&pw"
    echo "duty_mid_pct = $&d"
  end
  destroy all
  setplot const
  let i = i + 1
end
let dlo = duty[0]
let dhi = duty[ncodes - 1]
echo "duty_lo_pct = $&dlo"
echo "duty_hi_pct = $&dhi"
let smax = 0
let i = 1
while i < ncodes
  if codes[i] - codes[i - 1] = 1
    let s = abs(duty[i] - duty[i - 1])
    if s > smax
      let smax = s
    end
  end
  let i = i + 1
end
echo "step_max_pct = $&smax"

* input capacitance at 800 MHz and mid code, one input at a time
* The drive resistors are shorted so that the other input sits at an ac ground, as a tied input would.
let j = 0
while j < 5
  alter vt$&j dc = 0
  let j = j + 1
end
alter vt5 dc = $&vh
alter rp = 1m
alter rn = 1m
alter vcinp ac = 1
ac lin 1 800e6 800e6
let cbf = imag(-i(vcinp)/v(pinp))/(2*pi*800e6)*1e15
let ctf = imag(-i(vact))/(2*pi*800e6)*1e15
set cbfs = "$&cbf"
set ctfs = "$&ctf"
alter vcinp ac = 0
alter vcinn ac = 1
ac lin 1 800e6 800e6
let cbnf = imag(-i(vcinn)/v(pinn))/(2*pi*800e6)*1e15
let cbf = $cbfs
let ctf = $ctfs
let cratio = ctf/cbf
let cpn = cbnf/cbf
echo "cin_outbuf_ff = $&cbf"
echo "cin_outbuf_inn_ff = $&cbnf"
echo "cin_inn_over_inp = $&cpn"
echo "cin_tapload_ff = $&ctf"
echo "cin_ratio = $&cratio"

* CPU and wall seconds of this run, from ps; the shell that runs the backquotes is a child of ngspice
echo cpu_s = `cut -d ' ' -f 4 /proc/self/stat | xargs -r ps -o ppid= -p | xargs -r ps -o cputimes= -p`
echo elapsed_s = `cut -d ' ' -f 4 /proc/self/stat | xargs -r ps -o ppid= -p | xargs -r ps -o etimes= -p`
.endc
.end
