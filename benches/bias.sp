* labon_bias testbench: en step with vdd up, outputs into their own consumers
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 20n 0 20.1n {vdd})
Vsupbias vdd vddbias 0
xbias en ring cp bufi bufq div tap vddbias 0 labon_bias

* each output behind a 0 V current probe
Vring ring dring 0
Vcp cp dcp 0
Vbufi bufi dbufi 0
Vbufq bufq dbufq 0
Vdiv div ddiv 0
Vtap tap dtap 0

* pump input as a diode; the pump's own bench takes ib_cp into the pump
xdcp dcp dcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring in its slowest band at the bottom of the window, where its fixed tail carries most of the current
Vctrl vctrl 0 0.45
Vsupring vdd vddring 0
* bias_fast high, as the logic holds it from reset through the start wait (64 reference cycles,
* about 1.3 us), which outlasts the run
Vfast fast 0 {vdd}
Xring vctrl vdd vdd vdd dring op0 on0 op1 on1 op2 on2 op3 on3 vddring 0 fast labon_ring

* A real ring starts from its own noise; a 100 ps kick after en stands in for it.
Ikick 0 op0 pulse(0 20u 70n 20p 20p 100p 1)

* Every tap carries the buffers' input stage, whose ib diode, tail and trim sinks are those of
* labon_outbuf at mid code. The buffers' CMOS output stages draw nothing from the bias, and their
* edges into 100 fF took the run at ff and -40 C from 60 000 to 320 000 Newton iterations.
Xbufi op0 on0 dbufi vdd 0 labon_tapload
Xbufq op2 on2 dbufq vdd 0 labon_tapload
Xbufd op1 on1 ddiv vdd 0 labon_tapload
Xtap op3 on3 dtap vdd 0 labon_tapload

* every output and the ring's supply through two 2 ns RC sections, to drop the cycle ripple
Fring 0 fring1 Vsupring 1
Rring1 fring1 0 1k
Cring1 fring1 0 2p
Bring2 0 fring2 i=v(fring1)/1k
Rring2 fring2 0 1k
Cring2 fring2 0 2p
Foring 0 foring1 Vring 1
Roring1 foring1 0 1k
Coring1 foring1 0 2p
Boring2 0 foring2 i=v(foring1)/1k
Roring2 foring2 0 1k
Coring2 foring2 0 2p
Focp 0 focp1 Vcp 1
Rocp1 focp1 0 1k
Cocp1 focp1 0 2p
Bocp2 0 focp2 i=v(focp1)/1k
Rocp2 focp2 0 1k
Cocp2 focp2 0 2p
Fobufi 0 fobufi1 Vbufi 1
Robufi1 fobufi1 0 1k
Cobufi1 fobufi1 0 2p
Bobufi2 0 fobufi2 i=v(fobufi1)/1k
Robufi2 fobufi2 0 1k
Cobufi2 fobufi2 0 2p
Fobufq 0 fobufq1 Vbufq 1
Robufq1 fobufq1 0 1k
Cobufq1 fobufq1 0 2p
Bobufq2 0 fobufq2 i=v(fobufq1)/1k
Robufq2 fobufq2 0 1k
Cobufq2 fobufq2 0 2p
Fodiv 0 fodiv1 Vdiv 1
Rodiv1 fodiv1 0 1k
Codiv1 fodiv1 0 2p
Bodiv2 0 fodiv2 i=v(fodiv1)/1k
Rodiv2 fodiv2 0 1k
Codiv2 fodiv2 0 2p
Fotap 0 fotap1 Vtap 1
Rotap1 fotap1 0 1k
Cotap1 fotap1 0 2p
Botap2 0 fotap2 i=v(fotap1)/1k
Rotap2 fotap2 0 1k
Cotap2 fotap2 0 2p

* Plain trap leaves the probe currents alternating from point to point, so xmu damps it.
* The ring runs through the whole transient. Against 25 ps steps at the default tolerance,
* reltol 0.003 and 150 ps steps read every settling time within 1.1 ns at ff and -40 C and at
* ss and 125 C. 100 ps steps read up to 1.6 ns off at 1.7 times the cost.
* The outputs creep on for hundreds of ns after they enter the 1 % band, so the final values are
* taken from 800 to 1000 ns and must agree with the 100 ns before to 0.01 %. At ss and 125 C a
* 900 ns run still moved by 0.013 % and read settling up to 0.4 ns short.
.options method=trap xmu=0.4 reltol=0.003
.tran 150p 1u

.control
set num_threads=1
let clock_start = `date +%s`
run

* final values over the last 100 ns against the 100 ns before
let still = 0
meas tran end_oring avg v(foring2) from=0.9u to=1u
meas tran early_oring avg v(foring2) from=0.8u to=0.9u
if abs(early_oring / end_oring - 1) > 1e-4
  let still = still + 1
end
meas tran end_ocp avg v(focp2) from=0.9u to=1u
meas tran early_ocp avg v(focp2) from=0.8u to=0.9u
if abs(early_ocp / end_ocp - 1) > 1e-4
  let still = still + 1
end
meas tran end_obufi avg v(fobufi2) from=0.9u to=1u
meas tran early_obufi avg v(fobufi2) from=0.8u to=0.9u
if abs(early_obufi / end_obufi - 1) > 1e-4
  let still = still + 1
end
meas tran end_obufq avg v(fobufq2) from=0.9u to=1u
meas tran early_obufq avg v(fobufq2) from=0.8u to=0.9u
if abs(early_obufq / end_obufq - 1) > 1e-4
  let still = still + 1
end
meas tran end_odiv avg v(fodiv2) from=0.9u to=1u
meas tran early_odiv avg v(fodiv2) from=0.8u to=0.9u
if abs(early_odiv / end_odiv - 1) > 1e-4
  let still = still + 1
end
meas tran end_otap avg v(fotap2) from=0.9u to=1u
meas tran early_otap avg v(fotap2) from=0.8u to=0.9u
if abs(early_otap / end_otap - 1) > 1e-4
  let still = still + 1
end
meas tran end_ring avg v(fring2) from=0.9u to=1u
meas tran early_ring avg v(fring2) from=0.8u to=0.9u
if abs(early_ring / end_ring - 1) > 1e-4
  let still = still + 1
end

* settling at the bias outputs: last time each leaves a 1 % band around its final value
let eoring = abs(v(foring2) / end_oring - 1)
let eocp = abs(v(focp2) / end_ocp - 1)
let eobufi = abs(v(fobufi2) / end_obufi - 1)
let eobufq = abs(v(fobufq2) / end_obufq - 1)
let eodiv = abs(v(fodiv2) / end_odiv - 1)
let eotap = abs(v(fotap2) / end_otap - 1)
let ering = abs(v(fring2) / end_ring - 1)
let eall = max(max(max(eoring, eocp), max(eobufi, eobufq)), max(eodiv, eotap))
meas tran tsettle when eall=0.01 cross=last

* settling in the consumers: the ring's tail current and the divider buffer's bias input
meas tran tring when ering=0.01 cross=last
meas tran tdiv when eodiv=0.01 cross=last

* the ring must be running at the end
let vd = v(op0) - v(on0)
meas tran vdmax max vd from=0.9u to=1u

meas tran ibias avg i(vsupbias) from=0.9u to=1u
meas tran vsup find v(vdd) at=1u

* each filter section has a unit gain at DC, 1 uA reads as 1 mV
let i_ring_ua = end_oring * 1e3
let i_cp_ua = end_ocp * 1e3
let i_bufi_ua = end_obufi * 1e3
let i_bufq_ua = end_obufq * 1e3
let i_div_ua = end_odiv * 1e3
let i_tap_ua = end_otap * 1e3
let settle_ns = (tsettle - 20n) * 1e9
let ring_settle_ns = (tring - 20n) * 1e9
let div_settle_ns = (tdiv - 20n) * 1e9
let power_mw = ibias * vsup * 1e3
if still > 0
  echo "bias: $&still outputs still move by more than 0.01 % over the last 200 ns, no figures"
else
  echo "i_ring_ua = $&i_ring_ua"
  echo "i_cp_ua = $&i_cp_ua"
  echo "i_bufi_ua = $&i_bufi_ua"
  echo "i_bufq_ua = $&i_bufq_ua"
  echo "i_div_ua = $&i_div_ua"
  echo "i_tap_ua = $&i_tap_ua"
  echo "settle_ns = $&settle_ns"
  if vdmax > 0.3
    echo "ring_settle_ns = $&ring_settle_ns"
  else
    echo "bias: the ring is not oscillating at the end of the run, no ring settling figure"
  end
  echo "div_settle_ns = $&div_settle_ns"
  echo "power_mw = $&power_mw"
end

* wall-clock seconds of the control block, for the CI budget
let elapsed_s = `date +%s` - clock_start
echo "elapsed_s = $&elapsed_s"
* CPU seconds of this run; the shell that runs the backquotes is a child of ngspice
echo cpu_s = `cut -d ' ' -f 4 /proc/self/stat | xargs -r ps -o ppid= -p | xargs -r ps -o cputimes= -p`
.endc
.end
