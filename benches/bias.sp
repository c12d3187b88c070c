* labon_bias testbench: en step with vdd up, outputs into consumer diodes
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 200n 0 200.1n {vdd})
xbias en ring cp bufi bufq div tap vdd 0 labon_bias

* consumer diodes, each behind a 0 V current probe
Vring ring dring 0
Vcp cp dcp 0
Vbufi bufi dbufi 0
Vbufq bufq dbufq 0
Vdiv div ddiv 0
Vtap tap dtap 0
xdring dring dring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcp dcp dcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbufi dbufi dbufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbufq dbufq dbufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddiv ddiv ddiv 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdtap dtap dtap 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop-filter resistor R2 as the pump sees it, read with 1 uA
Ir2 0 r2 1u
xr2 r2 0 0 sky130_fd_pr__res_high_po w=1.0 l=24

* Plain trap leaves the probe currents alternating from point to point, so xmu damps it.
.options method=trap xmu=0.4
.tran 1n 3u 0 2n

.control
run
let ring = i(vring)
let cp = i(vcp)
let bufi = i(vbufi)
let bufq = i(vbufq)
let div = i(vdiv)
let tap = i(vtap)
let r2 = v(r2) / 1u
meas tran iring find ring at=3u
meas tran icp find cp at=3u
meas tran ibufi find bufi at=3u
meas tran ibufq find bufq at=3u
meas tran idiv find div at=3u
meas tran itap find tap at=3u
meas tran rr2 find r2 at=3u

* settling: last time each output leaves a 1 % band around its final value
let ering = abs(ring / iring - 1)
let ecp = abs(cp / icp - 1)
let ebufi = abs(bufi / ibufi - 1)
let ebufq = abs(bufq / ibufq - 1)
let ediv = abs(div / idiv - 1)
let etap = abs(tap / itap - 1)
let eall = max(max(max(ering, ecp), max(ebufi, ebufq)), max(ediv, etap))
meas tran tsettle when eall=0.01 cross=last

let ivdd = -i(vdd)
meas tran ivdd_avg avg ivdd from=2.5u to=3u
meas tran vsup find v(vdd) at=3u

let i_ring_ua = iring * 1e6
let i_cp_ua = icp * 1e6
let i_bufi_ua = ibufi * 1e6
let i_bufq_ua = ibufq * 1e6
let i_div_ua = idiv * 1e6
let i_tap_ua = itap * 1e6
let icp_r2_v = icp * rr2 * 7
let settle_ns = (tsettle - 200n) * 1e9
let power_mw = ivdd_avg * vsup * 1e3
echo "i_ring_ua = $&i_ring_ua"
echo "i_cp_ua = $&i_cp_ua"
echo "i_bufi_ua = $&i_bufi_ua"
echo "i_bufq_ua = $&i_bufq_ua"
echo "i_div_ua = $&i_div_ua"
echo "i_tap_ua = $&i_tap_ua"
echo "icp_r2_v = $&icp_r2_v"
echo "settle_ns = $&settle_ns"
echo "power_mw = $&power_mw"
.endc
.end
