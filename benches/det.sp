labon duty detector bench

Vdd vdd 0 {vdd}

* duty detector: rail-to-rail 800 MHz pulse behind 200 ohm into 100 fF, 50 MHz clock through
* an inverter; the pulse width and the average's starting level are set by the search below
.param dpw=0.6n vstart=0.9
Vdin dsrc 0 pulse(0 {vdd} 0 60p 60p {dpw} 1.25n)
Rdin dsrc din 200
Cdin din 0 100f
Vck cks 0 pulse({vdd} 0 0 100p 100p 10n 20n)
Xcki ck cks 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xckp ck cks vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdet ck din dhi vdd 0 labon_dutydet
Cdhi dhi 0 5f
.ic v(xdet.avg)={vstart} v(xdet.m1)={vstart}

.options method=trap
.control
set num_threads=1
op
let vh = v(vdd)
set vhs = "$&vh"
* threshold over 46 to 54 % of duty, by bisection
destroy all
setplot const
let vh = $vhs
let lo = 46
let hi = 54
let k = 0
while k < 7
  let mid = (lo + hi)/2
  let pwv = mid/100*1.25e-9 - 60e-12
  alterparam dpw = $&pwv
  let v0 = vh/2
  alterparam vstart = $&v0
  reset
  tran 1n 200n
  let q = v(dhi)[length(v(dhi)) - 1]
  if q > vh/2
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  setplot const
  let k = k + 1
end
let err = (lo + hi)/2 - 50
echo "det_error_pct = $&err"

* decision time: the average starts 5 % of duty (16 trim codes) away on the other side, and
* the input is 1 % beyond 50 %, outside the detector's error
let worst = 0
foreach side 1 -1
  let pwv = (50 + $side)/100*1.25e-9 - 60e-12
  let v0 = vh*(0.5 - 0.05*$side)
  alterparam dpw = $&pwv
  alterparam vstart = $&v0
  reset
  tran 1n 300n
  let v0 = vh/2
  let q = v(dhi)[length(v(dhi)) - 1]
  let tlast = 0
  let right = 0
  if $side > 0
    meas tran tlast when v(dhi)=$&v0 rise=last
    if q > vh/2
      let right = 1
    end
  else
    meas tran tlast when v(dhi)=$&v0 fall=last
    if q < vh/2
      let right = 1
    end
  end
  if right = 0
    let tlast = 1
  end
  if tlast > worst
    let worst = tlast
  end
  destroy all
  setplot const
end
let wns = worst*1e9
echo "det_decision_ns = $&wns"

* CPU and wall seconds of this run, from ps; the shell that runs the backquotes is a child of ngspice
echo cpu_s = `cut -d ' ' -f 4 /proc/self/stat | xargs -r ps -o ppid= -p | xargs -r ps -o cputimes= -p`
echo elapsed_s = `cut -d ' ' -f 4 /proc/self/stat | xargs -r ps -o ppid= -p | xargs -r ps -o etimes= -p`
.endc
.end
