labon_refbuf bench
.options method=trap
Vdd vdd 0 {vdd}

* buffer loaded by a detector's ref input and a logic clock inverter
.subckt refcase vdd src
Rs src in 50
Vm vddb vdd 0
Xdut in ref vddb 0 labon_refbuf
Xpfd ref 0 up upb dn dnb wu wd vdd 0 labon_pfd
XN lg ref 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP lg ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Clg lg 0 5f
.ends

Vsin ssin 0 sin(0 0.2 50meg 0 0 0)
Xsin vdd ssin refcase
Vsq ssq 0 pulse(0 {vdd} 2n 200p 200p 9.8n 20n)
Xsq vdd ssq refcase

* the input coupling settles in about three cycles
* The step follows the truncation error, held tight by trtol=1, with 20 ps at most. With KLU and
* bypass this takes half the time of a fixed 10 ps cap, and the duty moves by less than 0.01 %.
.options trtol=1 klu bypass=1
.tran 5p 100n 0 20p

.control
set num_threads=1
run
let vh = v(vdd)[0]/2

* duty on the sine, delay and duty on the square
meas tran r1 when v(xsin.ref)=$&vh rise=1 td=60n
meas tran r2 when v(xsin.ref)=$&vh fall=1 td=$&r1
meas tran r3 when v(xsin.ref)=$&vh rise=1 td=$&r2
let ref_duty_pct = (r2 - r1) / (r3 - r1) * 100
meas tran d1 when v(xsq.ref)=$&vh rise=1 td=60n
let t0 = d1 - 5n
meas tran d0 when v(xsq.in)=$&vh rise=1 td=$&t0
let ref_delay_ps = (d1 - d0) * 1e12
meas tran d2 when v(xsq.ref)=$&vh fall=1 td=$&d1
meas tran d3 when v(xsq.ref)=$&vh rise=1 td=$&d2
let ref_duty_square_pct = (d2 - d1) / (d3 - d1) * 100
meas tran ibuf avg i(v.xsin.vm) from=60n to=100n
let refbuf_uw = -ibuf * v(vdd)[0] * 1e6

echo "ref_duty_pct = $&ref_duty_pct"
echo "ref_duty_square_pct = $&ref_duty_square_pct"
echo "ref_delay_ps = $&ref_delay_ps"
echo "refbuf_uw = $&refbuf_uw"

* CPU and wall seconds of this run, from ps; the shell that runs the backquotes is a child of ngspice
echo cpu_s = `cut -d ' ' -f 4 /proc/self/stat | xargs -r ps -o ppid= -p | xargs -r ps -o cputimes= -p`
echo elapsed_s = `cut -d ' ' -f 4 /proc/self/stat | xargs -r ps -o ppid= -p | xargs -r ps -o etimes= -p`
.endc
.end
