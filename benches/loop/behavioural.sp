labon loop on behavioural blocks
.param icp=70u kvco=210e6 f0=700e6 v0=0.85 ndiv=14 fref=50e6 tstep=2n
* reference: phase-shifted by tstep from t=0 (ref edge later => fb leads)
Vref ref 0 pulse(0 1.8 {tstep} 50p 50p 9.95n 20n)
* vco phase in cycles: C=1, I = f
Bph 0 ph I = {f0} + {kvco}*(v(vctrl)-{v0})
Cph ph 0 1
.ic v(ph)=0.5 v(vcp)=0.85 v(vctrl)=0.85 v(c2)=0.85
Bfb fb 0 V = 0.9 + 0.9*tanh(50*sin(6.2831853*v(ph)/{ndiv}))
Bck ck 0 V = 0.9 + 0.9*tanh(50*sin(6.2831853*v(ph)))
* pfd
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

.model inv1 d_inverter(rise_delay=1p fall_delay=1p)
Adac [up dn] [vup vdn] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
* pump
Bcp 0 vcp I = {icp}*(v(vup)-v(vdn))
* filter
C1 vcp 0 2p
R2 vcp c2 8k
C2 c2 0 60p
R3 vcp vctrl 15k
C3 vctrl 0 0.4p
.options method=trap
.tran 20p 6u uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata behav.txt v(ref) v(fb) v(ck) v(vctrl)
.endc
.end
