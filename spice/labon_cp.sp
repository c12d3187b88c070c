* labon_cp: current-steering charge pump with dummy-branch follower and hold tie
.subckt labon_cp up upb dn dnb icp0 icp1 icp2 hold hsel0 hsel1 hsel2 hsel3 ibias vcp vdd vss

* reference side, light so the follower bias is up soon after ib_cp
* The banks sit on their own diodes (nbank, pbias), fed at twice the reference, so their gate
* area never loads ibias or pfol and the hold tie does not wait for them.
XMnd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=2 m=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 2.5 uA unit
XMnf pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=2 m=8 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 20 uA into the pmos bank diode
XMnq pfol ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=2 m=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 10 uA into the light pmos diode
XMpq pfol pfol vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 uA unit, as dense as the pmos bank
XMpn nbank pfol vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 m=8 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 20 uA into the nmos bank diode

* bank diodes, 0.91 uA fingers, 22 of them for 20 uA
XMnb nbank nbank vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=22 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for output resistance at vcp 0.45 V
XMpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=4 m=22 ad=0.522 as=0.522 pd=3.98 ps=3.98

* sink bank: 22 fingers fixed, 6/12/24 by code, so code 3 is 40 fingers (3.6 x ib_cp)
XMn4 nsrc nbank vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=22 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.55 of code 3
XMnc0 nsrc ng0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.15 of code 3
XMnc1 nsrc ng1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnc2 nsrc ng2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=24 ad=0.29 as=0.29 pd=2.58 ps=2.58

* source bank
XMp4 psrc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=4 m=22 ad=0.522 as=0.522 pd=3.98 ps=3.98 $ 0.55 of code 3
XMpc0 psrc pg0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=4 m=6 ad=0.522 as=0.522 pd=3.98 ps=3.98 $ 0.15 of code 3
XMpc1 psrc pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=4 m=12 ad=0.522 as=0.522 pd=3.98 ps=3.98
XMpc2 psrc pg2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=4 m=24 ad=0.522 as=0.522 pd=3.98 ps=3.98

* code: switched units take the bank gate or park at the rail
XMi0n icpb0 icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
XMi0p icpb0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1n icpb1 icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi1p icpb1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2n icpb2 icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi2p icpb2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg0n nbank icp0 ng0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg0p nbank icpb0 ng0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg0z ng0 icpb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMg1n nbank icp1 ng1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg1p nbank icpb1 ng1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg1z ng1 icpb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMg2n nbank icp2 ng2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg2p nbank icpb2 ng2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg2z ng2 icpb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMh0n pbias icp0 pg0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh0p pbias icpb0 pg0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh0z pg0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh1n pbias icp1 pg1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh1p pbias icpb1 pg1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh1z pg1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh2n pbias icp2 pg2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh2p pbias icpb2 pg2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh2z pg2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch drive, hold steers both currents to the dummy
* Each side has one NAND2 and one NOR2. The UP NAND pull-down (1.2 um) and the DN switch width
* (2 um) are set so that the net charge of a locked cycle behind labon_pfd stays within
* +-0.45 fC at tt, ss and ff (vcp 0.92 V, code 3); with 2 um stacks and 4 um it was +1.4 fC at ss.
XMhi1 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMhi2 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gup = nand(up, holdb)
XMa1 gup up sa1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMa2 sa1 holdb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMa3 gup up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa4 gup holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gupd = nor(upb, hold)
XMb1 gupd upb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb2 gupd hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb3 gupd upb sb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb4 sb1 hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gdn = nor(dnb, hold)
XMc1 gdn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMc2 gdn hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMc3 gdn dnb sc1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc4 sc1 hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gdnd = nand(dn, holdb)
XMd1 gdnd dn sd1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2 sd1 holdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd3 gdnd dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd4 gdnd holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering switches
XMsu vcp gup psrc vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drop small against source headroom
XMsud dum gupd psrc vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsn vcp gdn nsrc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, still on at vcp 1.25 V; narrow for less channel charge
XMsnd dum gdnd nsrc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummy follower
* Two symmetrical OTAs, nmos and pmos input, share the output so that the input range covers
* 0.45..1.25 V at 1.71 V. In hold the follower buffers the ladder tap and drives vcp through the tie.
* nmos half
XMot1 ntail ibias vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=2 m=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 10 uA tail
XMon1 na1 inp ntail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, low vgs
XMon2 na2 dum ntail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMol1 na1 na1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt load keeps the pair saturated
XMol2 na2 na2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMof1 naf na2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMof2 naf naf vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoo1 dum na1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ x5, 50 uA peak per half
XMoo2 dum naf vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos half
XMot2 ptail pfol vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 10 uA tail
XMop1 pb1 inp ptail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, low vsg
XMop2 pb2 dum ptail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMpl1 pb1 pb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpl2 pb2 pb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpf1 pf pb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpf2 pf pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpo1 dum pb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpo2 dum pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCd dum vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, dominant pole, holds dum through pulses

* follower input, vcp or the selected tap
XMin1 vcp holdb inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only
XMin2 vcp hold inp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin3 vref hold inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin4 vref holdb inp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold driver, on only in hold
* A two-stage amplifier forces vcp itself onto the tap. From a cold start R2 still carries tens of
* uA into C2 a microsecond after en, which the follower and tie (about 800 ohm at ss) cannot hold
* within 1 %; sensing vcp directly also takes the tie switch out of the error. The Miller cap
* stays behind the output switch, so releasing hold does not kick vcp.
XMta1 tg vref ttail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair, 0.62 V lowest tap at ss
XMta2 tm vcp ttail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtl1 tg tm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror, diode on the vcp side
XMtl2 tm tm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtt ttail ibias tsw vss sky130_fd_pr__nfet_01v8 w=0.7 l=2 m=4 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 10 uA tail
XMts tsw hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtu tg hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the output device off
XMtp tg ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while ibias is low, else leakage turns the output on
XMto tout tg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sources up to a few hundred uA
XMtwn vcp hold tout vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ inside the loop, its drop costs nothing
XMtwp vcp holdb tout vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtk tout ibias ksw vss sky130_fd_pr__nfet_01v8 w=0.7 l=2 m=16 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 40 uA sink
XMtks ksw hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCtc tz tout sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF Miller
XRtz tg tz vss sky130_fd_pr__res_high_po w=0.5 l=3 $ 2 kohm, about 1/gm of the output device

* hold tie
XMt1 vcp hold dum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps dum at vcp for the release
XMt2 vcp holdb dum vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tap select: hsel is the level above vlo in ladder steps (0.65 V + 50 mV x hsel), 8 to 15 all vhi
XMs1 hsel0b hsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs2 hsel0b hsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3 hsel1b hsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs4 hsel1b hsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs5 hsel2b hsel2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs6 hsel2b hsel2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs7 hsel3b hsel3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs8 hsel3b hsel3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass-gate tree, four in series into gate load only
XMa00n vlo hsel0b tsa0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only
XMa00p vlo hsel0 tsa0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa01n lad14 hsel0 tsa0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa01p lad14 hsel0b tsa0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa10n lad15 hsel0b tsa1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa10p lad15 hsel0 tsa1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa11n lad16 hsel0 tsa1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa11p lad16 hsel0b tsa1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa20n vmid hsel0b tsa2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa20p vmid hsel0 tsa2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa21n lad18 hsel0 tsa2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa21p lad18 hsel0b tsa2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa30n lad19 hsel0b tsa3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa30p lad19 hsel0 tsa3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa31n lad20 hsel0 tsa3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa31p lad20 hsel0b tsa3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb00n tsa0 hsel1b tsb0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb00p tsa0 hsel1 tsb0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb01n tsa1 hsel1 tsb0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb01p tsa1 hsel1b tsb0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb10n tsa2 hsel1b tsb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb10p tsa2 hsel1 tsb1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb11n tsa3 hsel1 tsb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb11p tsa3 hsel1b tsb1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc00n tsb0 hsel2b tsc0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc00p tsb0 hsel2 tsc0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc01n tsb1 hsel2 tsc0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc01p tsb1 hsel2b tsc0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd00n tsc0 hsel3b vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd00p tsc0 hsel3 vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd01n vhi hsel3 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd01p vhi hsel3b vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference ladder: 36 equal segments, taps 13 to 21 (13/36 = 0.361 of vdd, 50 mV apart), 2.8 uA
XRl1 lad1 vss vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl2 lad2 lad1 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl3 lad3 lad2 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl4 lad4 lad3 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl5 lad5 lad4 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl6 lad6 lad5 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl7 lad7 lad6 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl8 lad8 lad7 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl9 lad9 lad8 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl10 lad10 lad9 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl11 lad11 lad10 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl12 lad12 lad11 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl13 vlo lad12 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl14 lad14 vlo vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl15 lad15 lad14 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl16 lad16 lad15 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl17 vmid lad16 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl18 lad18 vmid vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl19 lad19 lad18 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl20 lad20 lad19 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl21 vhi lad20 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl22 lad22 vhi vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl23 lad23 lad22 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl24 lad24 lad23 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl25 lad25 lad24 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl26 lad26 lad25 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl27 lad27 lad26 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl28 lad28 lad27 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl29 lad29 lad28 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl30 lad30 lad29 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl31 lad31 lad30 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl32 lad32 lad31 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl33 lad33 lad32 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl34 lad34 lad33 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl35 lad35 lad34 vss sky130_fd_pr__res_high_po w=0.35 l=17
XRl36 vdd lad35 vss sky130_fd_pr__res_high_po w=0.35 l=17

* wire loads
Cw_vcp vcp vss 8f
Cw_ibias ibias vss 4f
Cw_pfol pfol vss 4f
Cw_nbank nbank vss 6f
Cw_pbias pbias vss 6f
Cw_nsrc nsrc vss 5f
Cw_psrc psrc vss 5f
Cw_ng0 ng0 vss 4f
Cw_ng1 ng1 vss 4f
Cw_ng2 ng2 vss 4f
Cw_pg0 pg0 vss 4f
Cw_pg1 pg1 vss 4f
Cw_pg2 pg2 vss 4f
Cw_icpb0 icpb0 vss 3f
Cw_icpb1 icpb1 vss 3f
Cw_icpb2 icpb2 vss 3f
Cw_holdb holdb vss 6f
Cw_sa1 sa1 vss 2f
Cw_sb1 sb1 vss 2f
Cw_sc1 sc1 vss 2f
Cw_sd1 sd1 vss 2f
Cw_gpv gup vss 3f
Cw_gpd gupd vss 3f
Cw_gnv gdn vss 3f
Cw_gnd gdnd vss 3f
Cw_dum dum vss 6f
Cw_inp inp vss 4f
Cw_ntail ntail vss 2.5f
Cw_na1 na1 vss 3f
Cw_na2 na2 vss 3f
Cw_naf naf vss 3f
Cw_ptail ptail vss 2.5f
Cw_tg tg vss 3f
Cw_tm tm vss 2f
Cw_ttail ttail vss 2f
Cw_tsw tsw vss 2f
Cw_ksw ksw vss 2f
Cw_tz tz vss 2f
Cw_tout tout vss 3f
Cw_pb1 pb1 vss 3f
Cw_pb2 pb2 vss 3f
Cw_pf pf vss 3f
Cw_hsel0b hsel0b vss 3f
Cw_hsel1b hsel1b vss 3f
Cw_hsel2b hsel2b vss 3f
Cw_hsel3b hsel3b vss 3f
Cw_tsa0 tsa0 vss 2.5f
Cw_tsa1 tsa1 vss 2.5f
Cw_tsa2 tsa2 vss 2.5f
Cw_tsa3 tsa3 vss 2.5f
Cw_tsb0 tsb0 vss 3f
Cw_tsb1 tsb1 vss 3f
Cw_tsc0 tsc0 vss 3.5f
Cw_vref vref vss 4f
Cw_vlo vlo vss 3f
Cw_vmid vmid vss 3f
Cw_vhi vhi vss 3f
Cw_lad1 lad1 vss 2.2f
Cw_lad2 lad2 vss 2.2f
Cw_lad3 lad3 vss 2.2f
Cw_lad4 lad4 vss 2.2f
Cw_lad5 lad5 vss 2.2f
Cw_lad6 lad6 vss 2.2f
Cw_lad7 lad7 vss 2.2f
Cw_lad8 lad8 vss 2.2f
Cw_lad9 lad9 vss 2.2f
Cw_lad10 lad10 vss 2.2f
Cw_lad11 lad11 vss 2.2f
Cw_lad12 lad12 vss 2.2f
Cw_lad14 lad14 vss 2.2f
Cw_lad15 lad15 vss 2.2f
Cw_lad16 lad16 vss 2.2f
Cw_lad18 lad18 vss 2.2f
Cw_lad19 lad19 vss 2.2f
Cw_lad20 lad20 vss 2.2f
Cw_lad22 lad22 vss 2.2f
Cw_lad23 lad23 vss 2.2f
Cw_lad24 lad24 vss 2.2f
Cw_lad25 lad25 vss 2.2f
Cw_lad26 lad26 vss 2.2f
Cw_lad27 lad27 vss 2.2f
Cw_lad28 lad28 vss 2.2f
Cw_lad29 lad29 vss 2.2f
Cw_lad30 lad30 vss 2.2f
Cw_lad31 lad31 vss 2.2f
Cw_lad32 lad32 vss 2.2f
Cw_lad33 lad33 vss 2.2f
Cw_lad34 lad34 vss 2.2f
Cw_lad35 lad35 vss 2.2f
.ends labon_cp
