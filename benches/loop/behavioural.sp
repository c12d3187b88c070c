labon loop closed on behavioural blocks
* Ideal pump, XSPICE PFD and a phase-integrating VCO around the real filter values. This deck
* only checked the loop values before the transistor blocks went in; its figures are never
* sign-off figures.
.param icp=70u kvco=210e6 f0=700e6 v0=0.85 ndiv=14 tstep=2n

* reference, delayed so that fb leads it at the start
Vref ref 0 pulse(0 1.8 {tstep} 50p 50p 9.95n 20n)

* vco phase in cycles on a 1 F capacitor; the clock is a quarter cycle off the fb edges so
* that no clock edge lands on one
Bph 0 ph I = {f0} + {kvco}*(v(vctrl)-{v0})
Cph ph 0 1
Bfb fb 0 V = 0.9 + 0.9*tanh(50*sin(6.2831853*v(ph)/{ndiv}))
Bck ck 0 V = 0.9 + 0.9*tanh(50*sin(6.2831853*(v(ph)-0.25)))

* three-state pfd with 200 ps reset delay
Aref [ref fb] [refd fbd] adc1
.model adc1 adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
Aup one refd nul rst up upb dff1
Adn one fbd nul rst dn dnb dff1
.model dff1 d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
Aone one pu
.model pu d_pullup
Anul nul pd
.model pd d_pulldown
Aand [up dn] rst and1
.model and1 d_and(rise_delay=200p fall_delay=50p)
Adac [up dn] [vup vdn] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* pump and the filter of labon_lpf
Bcp 0 vcp I = {icp}*(v(vup)-v(vdn))
C1 vcp 0 2p
R2 vcp c2 8k
C2 c2 0 60p
R3 vcp vctrl 15k
C3 vctrl 0 0.4p

.ic v(ph)=0.5 v(vcp)=0.85 v(vctrl)=0.85 v(c2)=0.85
.options method=trap
.tran 20p 4u uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata behavioural.txt v(ref) v(fb) v(ck) v(vctrl)
.endc
.end
