labon ring tap 0 at 800 MHz, the drive table of the buf and duty benches

* labon_ring at vmid and band 1 with its four tap loads, its last stage overdriven at 800 MHz
* through 100 ohm; prints the levels, common mode and slopes that the buf and duty benches use.
* Run it with a bench entry of its own at each corner and at -40 and 125 C when the ring changes.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vctrl vctrl 0 0.85
Vb0 b0 0 {vdd}
Vb1 b1 0 0
Vb2 b2 0 0
Xbias en ib_ring ib_cp ib_bufi ib_bufq ib_div ib_tap vdd 0 labon_bias
Rcp ib_cp 0 50k
Xring vctrl b0 b1 b2 ib_ring op0 on0 op1 on1 op2 on2 op3 on3 vdd 0 labon_ring
Vsp sp 0 sin(1.25 0.35 800e6 0 0 0)
Vsn sn 0 sin(1.25 0.35 800e6 0 0 180)
Rsp sp op3 100
Rsn sn on3 100
Xbufi op0 on0 0 0 0 0 0 vdd ib_bufi clk_i vdd 0 labon_outbuf
Xbufq op2 on2 0 0 0 0 0 vdd ib_bufq clk_q vdd 0 labon_outbuf
Xdivbuf op1 on1 0 0 0 0 0 vdd ib_div ck vdd 0 labon_outbuf
Cck ck 0 10f
Cli clk_i 0 100f
Clq clk_q 0 100f
Xtap op3 on3 ib_tap vdd 0 labon_tapload
.options method=trap
.control
set num_threads=1
tran 5p 30n 0 5p
let vd = v(op0) - v(on0)
meas tran t1 when vd=0 rise=15
meas tran t2 when vd=0 rise=23
meas tran hi max v(op0) from=t1 to=t2
meas tran lo min v(op0) from=t1 to=t2
let cmv = 0.5*(v(op0)+v(on0))
meas tran cm avg cmv from=t1 to=t2
let dv = deriv(v(op0))
meas tran sr max dv from=t1 to=t2
meas tran sf min dv from=t1 to=t2
let ddv = deriv(vd)
meas tran sd max ddv from=t1 to=t2
meas tran dck avg v(clk_i) from=t1 to=t2
echo "tab hi $&hi lo $&lo cm $&cm sr $&sr sf $&sf sd $&sd duty_avg $&dck"
.endc
.end
