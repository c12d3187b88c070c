labon output buffer, tap load and duty detector bench

* ring-like differential drive, 800 MHz, 0.3 V a side around 1.3 V, 2 kohm source
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vp sp 0 sin(1.3 0.3 800e6 0 0 0)
Vn sn 0 sin(1.3 0.3 800e6 0 0 180)
Rp sp inp 2k
Rn sn inn 2k
Iib vddb ib 20u
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd}
Xbuf inp inn t0 t1 t2 t3 t4 ib out vddb 0 labon_outbuf
Cload out 0 100f

* input capacitance: both cells biased at the drive's common mode, ac on one input
Vcm cm 0 1.3
Vacb inb cm dc 0 ac 1
Vacbn inbn cm dc 0 ac 1
Vact inl cm dc 0 ac 1
Iibb vdd ibb 20u
Iibn vdd ibn 20u
Iibt vdd ibt 20u
Xbufac inb cm vdd 0 0 0 vdd ibb outac vdd 0 labon_outbuf
Xbufacn cm inbn vdd 0 0 0 vdd ibn outacn vdd 0 labon_outbuf
Xtap inl cm ibt vdd 0 labon_tapload
Cloadac outac 0 100f
Cloadacn outacn 0 100f

* duty detector: rail-to-rail 100 MHz pulse behind 200 ohm, 50 MHz clock through an inverter
Vdin dsrc 0 pulse(0 {vdd} 0 60p 60p 5.14n 10n)
Rdin dsrc din 200
Cdin din 0 100f
Vck cks 0 pulse({vdd} 0 0 100p 100p 10n 20n)
Xcki ck cks 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xckp ck cks vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdet ck din dhi vdd 0 labon_dutydet
Cdhi dhi 0 5f

* The average starts at mid-rail rather than at the operating point of the pulse
* source (0 V), which would cost 5 us of settling for every detector run.
.ic v(xdet.avg)={vdd/2}

.options method=trap
.control
set noaskquit
let vh = @vdd[dc]
let half = vh/2
let tstop = 12*1.25e-9
set smax = 0
set prev = -1
set nfail = 0
set dlys = failed
set pws = failed

* duty over trim codes; every carry boundary, both ends and mid are covered
alter vdin dc = 0
foreach code 0 1 2 3 4 7 8 15 16 17 23 24 30 31
  let c = $code
  let v0 = (c - 2*floor(c/2))*vh
  let v1 = (floor(c/2) - 2*floor(c/4))*vh
  let v2 = (floor(c/4) - 2*floor(c/8))*vh
  let v3 = (floor(c/8) - 2*floor(c/16))*vh
  let v4 = floor(c/16)*vh
  alter vt0 dc = v0
  alter vt1 dc = v1
  alter vt2 dc = v2
  alter vt3 dc = v3
  alter vt4 dc = v4
  tran 2p $&tstop
  let tr1 = 0
  let tr2 = 0
  let tf1 = 0
  let tf2 = 0
  meas tran tr1 when v(out)=$&half rise=8
  meas tran tr2 when v(out)=$&half rise=9
  meas tran tf1 when v(out)=$&half fall=8
  meas tran tf2 when v(out)=$&half fall=9
  let tp = tr2 - tr1
  let d = -1
  if tp > 0
    let d = (tf1 - tr1)/tp
    if d < 0
      let d = (tf2 - tr1)/tp
    end
    let d = 100*d
  else
    set nfail = "$nfail + 1"
  end
  if $code = 0
    echo "duty_lo_pct = $&d"
  end
  if $code = 31
    echo "duty_hi_pct = $&d"
  end
  if $code = 16
    echo "duty_mid_pct = $&d"
    let xr = 0
    let xf = 0
    let ibv = 0
    let orr = 0
    let off = 0
    meas tran xr when v(inp)=v(inn) rise=8
    meas tran xf when v(inp)=v(inn) fall=8
    meas tran orr when v(out)=$&half rise=1 from=$&xr
    meas tran off when v(out)=$&half fall=1 from=$&xf
    let dly = 0.5*((orr - xr) + (off - xf))*1e12
    meas tran ibv avg i(vddb) from=$&tr1 to=$&tr2
    let pw = -ibv*vh*1e3
    set dlys = "$&dly"
    set pws = "$&pw"
  end
  let prev = $prev
  let smax = $smax
  if prev >= 0
    let s = abs(d - prev)
    if s > smax
      let smax = s
    end
  end
  let prev = d
  let brk = ($code = 4) + ($code = 8) + ($code = 17) + ($code = 24)
  if brk > 0
    let prev = -1
  end
  set prev = "$&prev"
  set smax = "$&smax"
  echo "code $code duty $&d"
end
let nf = $nfail
echo "step_max_pct = $smax"
echo "delay_ps = $dlys"
echo "power_mw = $pws"
echo "duty_fail_count = $&nf"

* input capacitance at 800 MHz
ac lin 1 800e6 800e6
let cbf = imag(-i(vacb))/(2*pi*800e6)*1e15
let cbnf = imag(-i(vacbn))/(2*pi*800e6)*1e15
let ctf = imag(-i(vact))/(2*pi*800e6)*1e15
let cratio = ctf/cbf
let cpn = cbnf/cbf
echo "cin_outbuf_ff = $&cbf"
echo "cin_outbuf_inn_ff = $&cbnf"
echo "cin_inn_over_inp = $&cpn"
echo "cin_tapload_ff = $&ctf"
echo "cin_ratio = $&cratio"

* detector, with the buffer drive stopped
alter @vp[sin] = [ 1.3 0 800e6 0 0 0 ]
alter @vn[sin] = [ 1.3 0 800e6 0 0 180 ]
foreach pct 52 48
  let pw = $pct*10e-9/100 - 60e-12
  alter @vdin[pulse] = [ 0 $&vh 0 60p 60p $&pw 10e-9 ]
  tran 1n 1.5u
  let r1 = 0
  let r2 = 0
  let f1 = 0
  meas tran r1 when v(din)=$&half rise=140
  meas tran f1 when v(din)=$&half fall=140
  meas tran r2 when v(din)=$&half rise=141
  let dd = 100*(f1 - r1)/(r2 - r1)
  let q = v(dhi)[length(v(dhi))-1]
  let bit = 0
  if q > half
    let bit = 1
  end
  echo "din_duty_$pct = $&dd"
  echo "dhi_$pct = $&bit"
end
.endc
.end
