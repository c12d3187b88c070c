labon_ring quadrature bench: tap 0 to tap 2 spacing at 600 and 800 MHz, every tap loaded as in the loop

Vdd vdd 0 {vdd}
Vctrl vctrl 0 0.85
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0

* bias, with the pump's output parked on a resistor
Ven en 0 {vdd}
Xbias en ib_ring ib_cp ib_bufi ib_bufq ib_div ib_tap vdd 0 labon_bias
Rcp ib_cp 0 50k

* bias_fast low, as the logic holds it from the search on; the operating point has charged the
* ring's bias filter
Xring vctrl b0 b1 b2 ib_ring op0 on0 op1 on1 op2 on2 op3 on3 vdd 0 0 labon_ring

* I and Q buffers at mid trim code, each into 100 fF
Xbufi op0 on0 0 0 0 0 0 vdd ib_bufi clk_i vdd 0 labon_outbuf
Xbufq op2 on2 0 0 0 0 0 vdd ib_bufq clk_q vdd 0 labon_outbuf
Cclki clk_i 0 100f
Cclkq clk_q 0 100f

* divider buffer into the prescaler, dividing by 4 with its reset low; pout carries the two counters' clock inputs
Xbufd op1 on1 0 0 0 0 0 vdd ib_div ck vdd 0 labon_outbuf
Xpresc ck 0 0 pout vdd 0 labon_presc45
Cpout pout 0 15f

Xtap op3 on3 ib_tap vdd 0 labon_tapload

.options method=trap

* The balanced DC point is a solution that ngspice can sit on for good, so the run
* starts from an operating point with tap 0 held apart.
.ic v(op0)={vdd-0.35} v(on0)={vdd-0.6}

* The operating point is sought from that of tt sample 1, as fractions of vdd, and found in some
* 50 Newton iterations at every corner and sample. Without the table every run went through gmin
* stepping, 1600 iterations or a sixth of a tt run. A node that no longer exists stops the run with
* a syntax error, so after a change to a block empty the table, run the bench at tt and write the
* table again from that run's log.
* nodeset table, written by benches/nodeset_table.sh
.nodeset v(xbias.enb)={2.0877e-07*vdd}
.nodeset v(xbias.biasn)={0.396*vdd}
.nodeset v(xbias.biasp)={0.56261*vdd}
.nodeset v(xbias.degen)={0.043371*vdd}
.nodeset v(xbias.xrb1.rb)={0.042519*vdd}
.nodeset v(xbias.degen_mid)={0.021672*vdd}
.nodeset v(xbias.xrb2.rb)={0.020713*vdd}
.nodeset v(xbias.start)={0.0061842*vdd}
.nodeset v(ib_ring)={0.48512*vdd}
.nodeset v(xbias.rgate)={0.56895*vdd}
.nodeset v(ib_bufi)={0.37906*vdd}
.nodeset v(ib_bufq)={0.3797*vdd}
.nodeset v(ib_div)={0.37865*vdd}
.nodeset v(ib_tap)={0.3796*vdd}
.nodeset v(xbias.rdrive)={0.73702*vdd}
.nodeset v(xbias.rsense)={0.32293*vdd}
.nodeset v(xbias.xrr.rb)={0.32079*vdd}
.nodeset v(xbias.xrd1.rb)={0.99946*vdd}
.nodeset v(xbias.half)={0.4999*vdd}
.nodeset v(xbias.xrd2.rb)={0.49942*vdd}
.nodeset v(xbias.divider_foot)={0.0002843*vdd}
.nodeset v(xbias.tail)={0.040607*vdd}
.nodeset v(xbias.mirror)={0.59969*vdd}
.nodeset v(xbias.force)={0.50142*vdd}
.nodeset v(xbias.gate_cp)={0.56914*vdd}
.nodeset v(xbias.zero)={0.50142*vdd}
.nodeset v(xbias.xrz.rb)={0.50142*vdd}
.nodeset v(ib_cp)={0.28568*vdd}
.nodeset v(xbias.xrc1.rb)={0.50058*vdd}
.nodeset v(xbias.seg1)={0.48937*vdd}
.nodeset v(xbias.xrc2.rb)={0.4885*vdd}
.nodeset v(xbias.seg2)={0.47744*vdd}
.nodeset v(xbias.xrc3.rb)={0.47658*vdd}
.nodeset v(xbias.seg3)={0.46551*vdd}
.nodeset v(xbias.xrc4.rb)={0.46466*vdd}
.nodeset v(xbias.seg4)={0.45348*vdd}
.nodeset v(xbias.xrc5.rb)={0.45261*vdd}
.nodeset v(xbias.seg5)={0.44139*vdd}
.nodeset v(xbias.xrc6.rb)={0.44053*vdd}
.nodeset v(xbias.seg6)={0.42949*vdd}
.nodeset v(xbias.xrc7.rb)={0.42873*vdd}
.nodeset v(xbias.seg7)={0.41764*vdd}
.nodeset v(xbias.xrc8.rb)={0.41693*vdd}
.nodeset v(xbias.seg8)={0.40587*vdd}
.nodeset v(xbias.xrc9.rb)={0.40498*vdd}
.nodeset v(xbias.seg9)={0.39386*vdd}
.nodeset v(xbias.xrc10.rb)={0.39298*vdd}
.nodeset v(xbias.seg10)={0.38187*vdd}
.nodeset v(xbias.xrc11.rb)={0.38101*vdd}
.nodeset v(xbias.seg11)={0.36977*vdd}
.nodeset v(xbias.xrc12.rb)={0.36901*vdd}
.nodeset v(xbias.seg12)={0.35798*vdd}
.nodeset v(xbias.xrc13.rb)={0.35711*vdd}
.nodeset v(xbias.seg13)={0.34613*vdd}
.nodeset v(xbias.xrc14.rb)={0.34531*vdd}
.nodeset v(xbias.seg14)={0.33421*vdd}
.nodeset v(xbias.xrc15.rb)={0.33338*vdd}
.nodeset v(xbias.seg15)={0.32233*vdd}
.nodeset v(xbias.xrc16.rb)={0.32147*vdd}
.nodeset v(xbias.seg16)={0.31028*vdd}
.nodeset v(xbias.xrc17.rb)={0.30942*vdd}
.nodeset v(xbias.seg17)={0.29822*vdd}
.nodeset v(xbias.xrc18.rb)={0.29747*vdd}
.nodeset v(xbias.seg18)={0.28642*vdd}
.nodeset v(xbias.xrc19.rb)={0.28565*vdd}
.nodeset v(xbias.seg19)={0.27452*vdd}
.nodeset v(xbias.xrc20.rb)={0.27366*vdd}
.nodeset v(xbias.seg20)={0.26257*vdd}
.nodeset v(xbias.xrc21.rb)={0.26172*vdd}
.nodeset v(xbias.seg21)={0.25064*vdd}
.nodeset v(xbias.xrc22.rb)={0.24981*vdd}
.nodeset v(xbias.seg22)={0.23876*vdd}
.nodeset v(xbias.xrc23.rb)={0.23779*vdd}
.nodeset v(xbias.seg23)={0.22662*vdd}
.nodeset v(xbias.xrc24.rb)={0.22584*vdd}
.nodeset v(xbias.seg24)={0.21469*vdd}
.nodeset v(xbias.xrc25.rb)={0.21382*vdd}
.nodeset v(xbias.seg25)={0.20281*vdd}
.nodeset v(xbias.xrc26.rb)={0.20199*vdd}
.nodeset v(xbias.seg26)={0.19101*vdd}
.nodeset v(xbias.xrc27.rb)={0.19019*vdd}
.nodeset v(xbias.seg27)={0.17905*vdd}
.nodeset v(xbias.xrc28.rb)={0.17831*vdd}
.nodeset v(xbias.seg28)={0.16721*vdd}
.nodeset v(xbias.xrc29.rb)={0.16623*vdd}
.nodeset v(xbias.seg29)={0.15526*vdd}
.nodeset v(xbias.xrc30.rb)={0.15438*vdd}
.nodeset v(xbias.seg30)={0.14335*vdd}
.nodeset v(xbias.xrc31.rb)={0.14258*vdd}
.nodeset v(xbias.seg31)={0.13149*vdd}
.nodeset v(xbias.xrc32.rb)={0.1306*vdd}
.nodeset v(xbias.seg32)={0.11946*vdd}
.nodeset v(xbias.xrc33.rb)={0.11865*vdd}
.nodeset v(xbias.seg33)={0.10757*vdd}
.nodeset v(xbias.xrc34.rb)={0.10671*vdd}
.nodeset v(xbias.seg34)={0.095643*vdd}
.nodeset v(xbias.xrc35.rb)={0.094819*vdd}
.nodeset v(xbias.seg35)={0.08371*vdd}
.nodeset v(xbias.xrc36.rb)={0.082814*vdd}
.nodeset v(xbias.seg36)={0.071658*vdd}
.nodeset v(xbias.xrc37.rb)={0.070877*vdd}
.nodeset v(xbias.seg37)={0.059769*vdd}
.nodeset v(xbias.xrc38.rb)={0.059002*vdd}
.nodeset v(xbias.seg38)={0.047866*vdd}
.nodeset v(xbias.xrc39.rb)={0.047038*vdd}
.nodeset v(xbias.seg39)={0.036005*vdd}
.nodeset v(xbias.xrc40.rb)={0.035128*vdd}
.nodeset v(xbias.seg40)={0.024057*vdd}
.nodeset v(xbias.xrc41.rb)={0.023246*vdd}
.nodeset v(xbias.seg41)={0.011981*vdd}
.nodeset v(xbias.xrc42.rb)={0.01119*vdd}
.nodeset v(xring.xrf.rb)={0.48512*vdd}
.nodeset v(xring.nbias)={0.48512*vdd}
.nodeset v(xring.fast_n)={1*vdd}
.nodeset v(on3)={0.55193*vdd}
.nodeset v(xring.xs0.tail)={0.53776*vdd}
.nodeset v(op3)={1*vdd}
.nodeset v(xring.xs0.deg)={0.039994*vdd}
.nodeset v(xring.xs0.xr.rb)={0.026026*vdd}
.nodeset v(op1)={0.98944*vdd}
.nodeset v(on1)={0.56097*vdd}
.nodeset v(xring.xs1.tail)={0.34993*vdd}
.nodeset v(xring.xs1.deg)={0.03851*vdd}
.nodeset v(xring.xs1.xr.rb)={0.024869*vdd}
.nodeset v(op2)={1*vdd}
.nodeset v(on2)={0.55157*vdd}
.nodeset v(xring.xs2.tail)={0.48557*vdd}
.nodeset v(xring.xs2.deg)={0.042567*vdd}
.nodeset v(xring.xs2.xr.rb)={0.027148*vdd}
.nodeset v(xring.xs3.tail)={0.49208*vdd}
.nodeset v(xring.xs3.deg)={0.042165*vdd}
.nodeset v(xring.xs3.xr.rb)={0.026407*vdd}
.nodeset v(xring.xbp0.s0)={0.80556*vdd}
.nodeset v(xring.xbp0.s1)={6.3694e-10*vdd}
.nodeset v(xring.xbp0.s2)={0.80556*vdd}
.nodeset v(xring.xbn0.s0)={0.66667*vdd}
.nodeset v(xring.xbn0.s1)={6.4361e-10*vdd}
.nodeset v(xring.xbn0.s2)={0.66667*vdd}
.nodeset v(xring.xbp1.s0)={0.98944*vdd}
.nodeset v(xring.xbp1.s1)={4.5545e-09*vdd}
.nodeset v(xring.xbp1.s2)={0.98944*vdd}
.nodeset v(xring.xbn1.s0)={0.56097*vdd}
.nodeset v(xring.xbn1.s1)={6.3659e-10*vdd}
.nodeset v(xring.xbn1.s2)={0.56097*vdd}
.nodeset v(xring.xbp2.s0)={1*vdd}
.nodeset v(xring.xbp2.s1)={6.6909e-09*vdd}
.nodeset v(xring.xbp2.s2)={1*vdd}
.nodeset v(xring.xbn2.s0)={0.55157*vdd}
.nodeset v(xring.xbn2.s1)={6.4135e-10*vdd}
.nodeset v(xring.xbn2.s2)={0.55157*vdd}
.nodeset v(xring.xbp3.s0)={1*vdd}
.nodeset v(xring.xbp3.s1)={4.4056e-09*vdd}
.nodeset v(xring.xbp3.s2)={1*vdd}
.nodeset v(xring.xbn3.s0)={0.55193*vdd}
.nodeset v(xring.xbn3.s1)={6.4052e-10*vdd}
.nodeset v(xring.xbn3.s2)={0.55193*vdd}
.nodeset v(xbufi.tail)={0.24676*vdd}
.nodeset v(xbufi.d1)={0.31895*vdd}
.nodeset v(xbufi.d2)={0.37398*vdd}
.nodeset v(xbufi.a)={0.93364*vdd}
.nodeset v(xbufi.e)={0.55599*vdd}
.nodeset v(xbufi.n7)={0.073081*vdd}
.nodeset v(xbufi.n8)={0.077547*vdd}
.nodeset v(xbufi.xrn7.rb)={0.058834*vdd}
.nodeset v(xbufi.xrn8.rb)={0.062353*vdd}
.nodeset v(xbufi.t0b)={0.50013*vdd}
.nodeset v(xbufi.vcas)={0.50013*vdd}
.nodeset v(xbufi.t1b)={0.50013*vdd}
.nodeset v(xbufi.t2b)={0.50013*vdd}
.nodeset v(xbufi.t3b)={0.50013*vdd}
.nodeset v(xbufi.t4b)={0.50013*vdd}
.nodeset v(xbufi.t5b)={2.4196e-09*vdd}
.nodeset v(xbufi.g0)={4.0396e-08*vdd}
.nodeset v(xbufi.g1)={1.6913e-08*vdd}
.nodeset v(xbufi.g2)={4.8618e-08*vdd}
.nodeset v(xbufi.g3)={2.7262e-08*vdd}
.nodeset v(xbufi.g4)={2.9471e-08*vdd}
.nodeset v(xbufi.g5)={0.50013*vdd}
.nodeset v(xbufi.xrc1.rb)={0.99602*vdd}
.nodeset v(xbufi.xrc2.rb)={0.49653*vdd}
.nodeset v(xbufi.s0)={0.077789*vdd}
.nodeset v(xbufi.s0_1)={0.030259*vdd}
.nodeset v(xbufi.s0_2)={0.012675*vdd}
.nodeset v(xbufi.s1)={0.14338*vdd}
.nodeset v(xbufi.s1_1)={0.030174*vdd}
.nodeset v(xbufi.s1_2)={0.011796*vdd}
.nodeset v(xbufi.s2)={0.096319*vdd}
.nodeset v(xbufi.s2_1)={0.030908*vdd}
.nodeset v(xbufi.s2_2)={0.012542*vdd}
.nodeset v(xbufi.s3)={0.11991*vdd}
.nodeset v(xbufi.s3_1)={0.030294*vdd}
.nodeset v(xbufi.s3_2)={0.01257*vdd}
.nodeset v(xbufi.s4)={0.10434*vdd}
.nodeset v(xbufi.s4_1)={0.03087*vdd}
.nodeset v(xbufi.s4_2)={0.012521*vdd}
.nodeset v(xbufi.s5)={0.10553*vdd}
.nodeset v(xbufi.s5_1)={0.030621*vdd}
.nodeset v(xbufi.s5_2)={0.012481*vdd}
.nodeset v(xbufi.sf)={0.10947*vdd}
.nodeset v(xbufi.sf_1)={0.030509*vdd}
.nodeset v(xbufi.sf_2)={0.01244*vdd}
.nodeset v(xbufi.b)={1.5657e-06*vdd}
.nodeset v(xbufi.c)={1*vdd}
.nodeset v(xbufi.f)={7.3912e-08*vdd}
.nodeset v(clk_i)={1*vdd}
.nodeset v(xbufq.tail)={0.24177*vdd}
.nodeset v(xbufq.d1)={0.29086*vdd}
.nodeset v(xbufq.d2)={0.41849*vdd}
.nodeset v(xbufq.a)={0.97739*vdd}
.nodeset v(xbufq.e)={0.46579*vdd}
.nodeset v(xbufq.n7)={0.032721*vdd}
.nodeset v(xbufq.n8)={0.03661*vdd}
.nodeset v(xbufq.xrn7.rb)={0.026097*vdd}
.nodeset v(xbufq.xrn8.rb)={0.029362*vdd}
.nodeset v(xbufq.t0b)={0.49993*vdd}
.nodeset v(xbufq.vcas)={0.49993*vdd}
.nodeset v(xbufq.t1b)={0.49993*vdd}
.nodeset v(xbufq.t2b)={0.49993*vdd}
.nodeset v(xbufq.t3b)={0.49993*vdd}
.nodeset v(xbufq.t4b)={0.49993*vdd}
.nodeset v(xbufq.t5b)={2.3163e-09*vdd}
.nodeset v(xbufq.g0)={3.179e-08*vdd}
.nodeset v(xbufq.g1)={1.2508e-07*vdd}
.nodeset v(xbufq.g2)={8.8409e-08*vdd}
.nodeset v(xbufq.g3)={3.1204e-08*vdd}
.nodeset v(xbufq.g4)={1.6594e-08*vdd}
.nodeset v(xbufq.g5)={0.49993*vdd}
.nodeset v(xbufq.xrc1.rb)={0.99671*vdd}
.nodeset v(xbufq.xrc2.rb)={0.496*vdd}
.nodeset v(xbufq.s0)={0.10824*vdd}
.nodeset v(xbufq.s0_1)={0.030197*vdd}
.nodeset v(xbufq.s0_2)={0.012338*vdd}
.nodeset v(xbufq.s1)={0.09706*vdd}
.nodeset v(xbufq.s1_1)={0.031766*vdd}
.nodeset v(xbufq.s1_2)={0.013039*vdd}
.nodeset v(xbufq.s2)={0.093028*vdd}
.nodeset v(xbufq.s2_1)={0.029934*vdd}
.nodeset v(xbufq.s2_2)={0.012209*vdd}
.nodeset v(xbufq.s3)={0.10395*vdd}
.nodeset v(xbufq.s3_1)={0.030986*vdd}
.nodeset v(xbufq.s3_2)={0.012659*vdd}
.nodeset v(xbufq.s4)={0.11172*vdd}
.nodeset v(xbufq.s4_1)={0.030756*vdd}
.nodeset v(xbufq.s4_2)={0.01235*vdd}
.nodeset v(xbufq.s5)={0.10239*vdd}
.nodeset v(xbufq.s5_1)={0.030383*vdd}
.nodeset v(xbufq.s5_2)={0.012418*vdd}
.nodeset v(xbufq.sf)={0.11274*vdd}
.nodeset v(xbufq.sf_1)={0.03124*vdd}
.nodeset v(xbufq.sf_2)={0.012385*vdd}
.nodeset v(xbufq.b)={3.2384e-07*vdd}
.nodeset v(xbufq.c)={1*vdd}
.nodeset v(xbufq.f)={8.0363e-08*vdd}
.nodeset v(clk_q)={1*vdd}
.nodeset v(xbufd.tail)={0.24527*vdd}
.nodeset v(xbufd.d1)={0.29481*vdd}
.nodeset v(xbufd.d2)={0.42005*vdd}
.nodeset v(xbufd.a)={0.97713*vdd}
.nodeset v(xbufd.e)={0.46469*vdd}
.nodeset v(xbufd.n7)={0.032774*vdd}
.nodeset v(xbufd.n8)={0.034976*vdd}
.nodeset v(xbufd.xrn7.rb)={0.025518*vdd}
.nodeset v(xbufd.xrn8.rb)={0.02812*vdd}
.nodeset v(xbufd.t0b)={0.49973*vdd}
.nodeset v(xbufd.vcas)={0.49973*vdd}
.nodeset v(xbufd.t1b)={0.49973*vdd}
.nodeset v(xbufd.t2b)={0.49973*vdd}
.nodeset v(xbufd.t3b)={0.49973*vdd}
.nodeset v(xbufd.t4b)={0.49973*vdd}
.nodeset v(xbufd.t5b)={2.1518e-09*vdd}
.nodeset v(xbufd.g0)={3.6095e-08*vdd}
.nodeset v(xbufd.g1)={9.7581e-08*vdd}
.nodeset v(xbufd.g2)={1.633e-08*vdd}
.nodeset v(xbufd.g3)={2.9541e-08*vdd}
.nodeset v(xbufd.g4)={1.68e-08*vdd}
.nodeset v(xbufd.g5)={0.49973*vdd}
.nodeset v(xbufd.xrc1.rb)={0.99607*vdd}
.nodeset v(xbufd.xrc2.rb)={0.49643*vdd}
.nodeset v(xbufd.s0)={0.12016*vdd}
.nodeset v(xbufd.s0_1)={0.031399*vdd}
.nodeset v(xbufd.s0_2)={0.012968*vdd}
.nodeset v(xbufd.s1)={0.1275*vdd}
.nodeset v(xbufd.s1_1)={0.030725*vdd}
.nodeset v(xbufd.s1_2)={0.012626*vdd}
.nodeset v(xbufd.s2)={0.11487*vdd}
.nodeset v(xbufd.s2_1)={0.031622*vdd}
.nodeset v(xbufd.s2_2)={0.012986*vdd}
.nodeset v(xbufd.s3)={0.1073*vdd}
.nodeset v(xbufd.s3_1)={0.031682*vdd}
.nodeset v(xbufd.s3_2)={0.012446*vdd}
.nodeset v(xbufd.s4)={0.10523*vdd}
.nodeset v(xbufd.s4_1)={0.031144*vdd}
.nodeset v(xbufd.s4_2)={0.012532*vdd}
.nodeset v(xbufd.s5)={0.11324*vdd}
.nodeset v(xbufd.s5_1)={0.030714*vdd}
.nodeset v(xbufd.s5_2)={0.012377*vdd}
.nodeset v(xbufd.sf)={0.111*vdd}
.nodeset v(xbufd.sf_1)={0.030818*vdd}
.nodeset v(xbufd.sf_2)={0.012611*vdd}
.nodeset v(xbufd.b)={4.3456e-07*vdd}
.nodeset v(xbufd.c)={1*vdd}
.nodeset v(xbufd.f)={6.7287e-08*vdd}
.nodeset v(ck)={1*vdd}
.nodeset v(xpresc.f1a)={1*vdd}
.nodeset v(xpresc.s2)={0.14997*vdd}
.nodeset v(xpresc.f1b)={1*vdd}
.nodeset v(xpresc.s3)={3.4154e-05*vdd}
.nodeset v(xpresc.x1)={0.076279*vdd}
.nodeset v(xpresc.f1f)={4.7745e-08*vdd}
.nodeset v(xpresc.f1c)={0.010821*vdd}
.nodeset v(xpresc.stopb)={1*vdd}
.nodeset v(xpresc.y1)={0.47582*vdd}
.nodeset v(xpresc.f1d)={1.8547e-08*vdd}
.nodeset v(xpresc.s1)={0.16271*vdd}
.nodeset v(xpresc.f1e)={0.14631*vdd}
.nodeset v(xpresc.f2a)={1*vdd}
.nodeset v(xpresc.x2)={0.064853*vdd}
.nodeset v(xpresc.y2)={0.43919*vdd}
.nodeset v(xpresc.f2b)={9.3407e-09*vdd}
.nodeset v(xpresc.s2b)={0.483*vdd}
.nodeset v(xpresc.f2c)={0.43737*vdd}
.nodeset v(xpresc.f3a)={0.99999*vdd}
.nodeset v(xpresc.x3)={1.2434e-06*vdd}
.nodeset v(xpresc.y3)={0.82659*vdd}
.nodeset v(xpresc.f3b)={1.8941e-09*vdd}
.nodeset v(xpresc.f3c)={1.856e-05*vdd}
.nodeset v(xpresc.s2o)={1*vdd}
.nodeset v(pout)={1.668e-07*vdd}
.nodeset v(xpresc.setb)={1*vdd}
.nodeset v(xpresc.nh1)={0.034733*vdd}
.nodeset v(xpresc.nh2)={2.9308e-11*vdd}
.nodeset v(xpresc.stop)={7.5959e-08*vdd}
.nodeset v(xpresc.nh3)={4.0051e-08*vdd}
.nodeset v(xpresc.nh4)={0.012737*vdd}
.nodeset v(xtap.tail)={0.23979*vdd}
.nodeset v(xtap.d1)={0.2893*vdd}
.nodeset v(xtap.d2)={0.41648*vdd}
.nodeset v(xtap.xrc1.rb)={0.99606*vdd}
.nodeset v(xtap.vcas)={0.50106*vdd}
.nodeset v(xtap.xrc2.rb)={0.49731*vdd}
.nodeset v(xtap.sa)={0.10021*vdd}
.nodeset v(xtap.sa_1)={0.03029*vdd}
.nodeset v(xtap.sa_2)={0.012301*vdd}
.nodeset v(xtap.sb)={0.10647*vdd}
.nodeset v(xtap.sb_1)={0.030819*vdd}
.nodeset v(xtap.sb_2)={0.012487*vdd}
.nodeset v(xtap.sf)={0.10723*vdd}
.nodeset v(xtap.sf_1)={0.030813*vdd}
.nodeset v(xtap.sf_2)={0.012606*vdd}
* end of nodeset table

.control
set num_threads=1
save op0 on0 op2 on2

* KLU takes some 12 % less CPU than the default solver on this netlist, and device bypass, which
* skips devices whose voltages stand still (the bias, the trim DACs), a further 15 to 20 %
option klu
option bypass=1

* search settings
let vlo = 0.45
let vhi = 1.25
let vmid = 0.85
let gain0 = 0.5
let tol = 0.015
let maxruns = 6

* The whole search is one transient: each setting is altered in and the run resumed, so
* the ring starts only once. The ring follows vctrl and the band bits within a period, so
* each setting settles for one period of the target and one more period gives its
* frequency; the run goes on until that period is in, whatever the frequency. On a hit the
* window runs on to two periods for the spacing: the mean of the rising and falling spacing
* holds to 0.01 degrees from one period to the next, and the two periods are compared to
* see that it has settled.
* From the start the frequency still creeps for some 10 ns (0.6 % at 5 ns, 0.5 % at 7 ns),
* so the first setting is measured from 7 ns.
let tfirst = 7e-9
* A bit that falls leaves its plate to charge to the tap's mean through the hold PMOS (about
* 1.4 ns for the bit-2 plate), so a new band settles 6 ns more before it is timed.
let plate = 6e-9
let settle = 1
let fcyc = 1
let ncyc = 2
let tmax = 1/(64*800e6)

* targets, 800 MHz first so that 600 MHz starts from its band estimate
let ftarget = vector(2)
let ftarget[0] = 800e6
let ftarget[1] = 600e6
let spacing = vector(2)
let spread = vector(2)
let sprise = vector(2)
let spfall = vector(2)
let fgot = vector(2)
let bgot = vector(2)
let vgot = vector(2)
let found = 0*vector(2)
let t0 = vector(ncyc + 1)
let u0 = vector(ncyc + 1)
let sp = vector(2*ncyc)

* loop scalars live in the constant plot, so every step sees them
let vh = 0
let i = 0
let k = 0
let kk = 0
let ft = 0
let per = 0
let tnow = 0
let tfrom = 0
let tend = 0
let n = 0
let got = 0
let tries = 0
let started = 0
let band = 2
let bandprev = 2
let vrun = 0.85
let gain = 0.5
let vlast = -1
let flast = -1
let fnow = -1
let kband = 0
let bnew = 0
let runs = 0
let total = 0
let bb0 = 0
let bb1 = 0
let bb2 = 0
let spnow = 0
let sprnow = 0
let spfnow = 0
let spfirst = 0
let splast = 0
let move = 0
let vnext = 0
let both = 0
let hit = 0

let vh = @vdd[dc]

let i = 0
while i < 2
  let ft = ftarget[i]
  let gain = gain0
  let vlast = -1
  let flast = -1
  let runs = 0
  if i = 0
    let band = 2
    let vrun = vmid
  else
* band from f proportional to 1/(7 + code) at vmid, scaled by the 800 MHz result
    let bnew = floor(kband/ft - 7 + 0.5)
    let band = bnew
    if band > 7
      let band = 7
    end
    if band < 0
      let band = 0
    end
    let vrun = vmid + ln(ft*(7 + band)/kband)/gain0
  end

  while runs < maxruns
    if vrun < vlo
      let vrun = vlo
    end
    if vrun > vhi
      let vrun = vhi
    end
    let bb0 = vh*(band - 2*floor(band/2))
    let bb1 = vh*(floor(band/2) - 2*floor(band/4))
    let bb2 = vh*floor(band/4)
    alter vb0 dc = $&bb0
    alter vb1 dc = $&bb1
    alter vb2 dc = $&bb2
    alter vctrl dc = $&vrun
    let per = 1/ft

* frequency from fcyc periods after the settling; the rising crossings of tap 0 are
* counted on the saved points, and a ring slower than the target gets more time, up to
* eight target periods. A crossing counts only with both its points after tfrom, since
* meas skips one that it places before tfrom.
    let tfrom = tnow + settle*per
    if band <> bandprev
      let tfrom = tfrom + plate
    end
    let bandprev = band
    if started = 0
      let tfrom = tfirst
    end
    let tend = tfrom + (fcyc + 1)*per
    let got = 0
    let tries = 0
    while got < fcyc + 1
      stop when time > $&tend
      if started = 0
        tran $&tmax 1u 0 $&tmax
        let started = 1
      else
        resume
      end
      delete all
      let vd0 = v(op0) - v(on0)
      let n = length(vd0)
      let up = (vd0[1,n-1] gt 0)*(vd0[0,n-2] le 0)*(time[0,n-2] gt tfrom)
      let got = mean(up)*length(up)
      let tend = tend + per
      let tries = tries + 1
      if tries > 8
        let got = fcyc + 1
      end
    end
    let runs = runs + 1
    let total = total + 1
    let k = 0
    while k < fcyc + 1
      let kk = k + 1
      meas tran tr0 when vd0=0 rise=$&kk from=$&tfrom
      let t0[k] = tr0
      let k = k + 1
    end
    let fnow = fcyc/(t0[fcyc] - t0[0])
    let hit = 0
    if abs(fnow/ft - 1) < tol
      let hit = 1
    end

* on a hit the same window is carried on to ncyc periods for the spacing
* Rising and falling crossings are averaged, so that a tap's differential offset,
* which moves the two the opposite way, drops out. Both are printed apart as well.
    if hit = 1
      let tend = tfrom + (ncyc + 1.3)/fnow
      if tend > time[length(time) - 1]
        stop when time > $&tend
        resume
        delete all
      end
      let vd0 = v(op0) - v(on0)
      let vd2 = v(op2) - v(on2)
      let k = 0
      while k < ncyc + 1
        let kk = k + 1
        meas tran tr0 when vd0=0 rise=$&kk from=$&tfrom
        meas tran tf0 when vd0=0 fall=$&kk from=$&tfrom
        let t0[k] = tr0
        let u0[k] = tf0
        let k = k + 1
      end
      let k = 0
      while k < ncyc
        let kk = t0[k]
        meas tran tr2 when vd2=0 rise=1 from=$&kk
        let sp[2*k] = 360*(tr2 - t0[k])/(t0[k+1] - t0[k])
        let kk = u0[k]
        meas tran tf2 when vd2=0 fall=1 from=$&kk
        let sp[2*k+1] = 360*(tf2 - u0[k])/(u0[k+1] - u0[k])
        let k = k + 1
      end
      let fnow = ncyc/(t0[ncyc] - t0[0])
      let spnow = mean(sp)
      let sprnow = 0
      let spfnow = 0
      let k = 0
      while k < ncyc
        let sprnow = sprnow + sp[2*k]/ncyc
        let spfnow = spfnow + sp[2*k+1]/ncyc
        let k = k + 1
      end
      let spfirst = (sp[0] + sp[1])/2
      let splast = (sp[2*ncyc-2] + sp[2*ncyc-1])/2
      echo "quad search $&total: target $&ft band $&band vctrl $&vrun f $&fnow spacing $&spnow"
    else
      echo "quad search $&total: target $&ft band $&band vctrl $&vrun f $&fnow"
    end
    let tnow = time[length(time) - 1]

    if hit = 1
      let found[i] = 1
      let spacing[i] = spnow
      let spread[i] = abs(splast - spfirst)
      let sprise[i] = sprnow
      let spfall[i] = spfnow
      let fgot[i] = fnow
      let bgot[i] = band
      let vgot[i] = vrun
      let kband = fnow*(7 + band)/exp(gain*(vrun - vmid))
      let runs = maxruns
    else
      if vlast > 0
        if abs(vrun - vlast) > 0.005
          let gain = ln(fnow/flast)/(vrun - vlast)
        end
      end
      if gain < 0.1
        let gain = gain0
      end
      let kband = fnow*(7 + band)/exp(gain*(vrun - vmid))
      let bnew = floor(kband/ft - 7 + 0.5)
      let vlast = vrun
      let flast = fnow
      let vrun = vrun + ln(ft/fnow)/gain

* A new band is taken after a first run that missed by more than half a band
* step, or where the window end is near, because the tuning curve flattens there.
      let move = 0
      if runs = 1
        if abs(ln(ft/fnow)) > 0.06
          let move = 1
        end
      end
      if vrun < vlo + 0.1
        let move = 1
        if bnew = band
          let bnew = band + 1
        end
      end
      if vrun > vhi - 0.1
        let move = 1
        if bnew = band
          let bnew = band - 1
        end
      end
      if bnew > 7
        let bnew = 7
      end
      if bnew < 0
        let bnew = 0
      end
      if move = 1
        if bnew <> band
          let band = bnew
          let vrun = vmid + ln(ft*(7 + band)/kband)/gain
          let vlast = -1
        end
      end

* the same window end twice in the same band: no band holds the target
      let vnext = vrun
      if vnext < vlo
        let vnext = vlo
      end
      if vnext > vhi
        let vnext = vhi
      end
      if abs(vnext - vlast) < 1e-6
        echo "quad search: $&ft out of reach, band $&band at $&vnext V gives $&fnow"
        let runs = maxruns
      end
    end
  end
  let i = i + 1
end

* Spacing is printed only where both searches reached their targets and the first and
* last periods of the window agree within 0.5 degrees.
let both = found[0]*found[1]
if both > 0.5
  if vecmax(spread) < 0.5
    let s800 = spacing[0]
    let s600 = spacing[1]

* the worse of the two targets
    let worst = s800
    if abs(s600 - 90) > abs(s800 - 90)
      let worst = s600
    end
    let f800 = fgot[0]/1e6
    let f600 = fgot[1]/1e6
    let b800 = bgot[0]
    let b600 = bgot[1]
    let v800 = vgot[0]
    let v600 = vgot[1]
    echo "f_800_mhz = $&f800"
    echo "band_800 = $&b800"
    echo "vctrl_800_v = $&v800"
    echo "f_600_mhz = $&f600"
    echo "band_600 = $&b600"
    echo "vctrl_600_v = $&v600"
    let r800 = sprise[0]
    let r600 = sprise[1]
    let l800 = spfall[0]
    let l600 = spfall[1]
    let d800 = spread[0]
    let d600 = spread[1]
    echo "spacing_800_rise_deg = $&r800"
    echo "spacing_800_fall_deg = $&l800"
    echo "spacing_600_rise_deg = $&r600"
    echo "spacing_600_fall_deg = $&l600"
    echo "settle_800_deg = $&d800"
    echo "settle_600_deg = $&d600"
    echo "spacing_800_deg = $&s800"
    echo "spacing_600_deg = $&s600"
    echo "spacing_deg = $&worst"
    echo "runs = $&total"
  else
    echo "quad: spacing still moving across the window, no figure"
  end
else
  echo "quad: search did not reach 600 and 800 MHz within $&maxruns runs each, no figure"
end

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
