* bias

.subckt bias ibias bias_en fast vtail_ref vtail_gate vcas vbuf vvar vraw vtune vdd vss

* inverters
xenp bias_en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ minimum inverter, L 0.5 to cut its leakage in power-down
xenn bias_en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ matched to xenp
xfastp fast_b fast vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ drives the two transmission gates' PMOS, L 0.5 to cut its leakage
xfastn fast_b fast vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ matched to xfastp

* bench current input
* The enable switch is a low-threshold PMOS, because an NMOS with its source at vcas (1.12 V) would see only 0.5 V of drive at ss.
xenable vcas bias_en_b ibias vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ 8/1 lvt, drops 70 mV at 20 uA at ss, L 1 to hold its leakage at ff near 10 nA

* reference branch
* Rcas lifts vcas above nbias, so every NMOS sink in this block and in the tail sits at 0.21 to 0.27 V of drain.
xrcas vcas nbias vss sky130_fd_pr__res_high_po_1p41 l=70.4
+ $ 70.4/1.41 high poly, 16.5 kohm, 0.33 V at 20 uA
xrefcas nbias vcas nref vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
+ $ 2 fingers of 2/0.5, 10 uA a finger, the cascode unit
xref nref nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
+ $ 2 fingers of 16/4, 10 uA a finger, the 4/1 unit's density at 16 times its area to cut flicker noise

* PMOS reference branch
* Run the PMOS reference at 50 uA. Its diode alone slews the gate lines of
* every PMOS unit, about 11 pF, and at 10 uA they were still settling when
* the fast phase ended.
xpsink psink nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=5 ad=13.92 as=13.92 pd=97.74 ps=97.74
+ $ 5 fingers of 16/4 matched to xref, 50 uA
xpsinkcas vpc vcas psink vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
+ $ 5 fingers of 2/1, L 1 for gain against vdd, narrow so its VGS and psink's drain match the reference cascode's
* Rpcas sets vpc 0.3 V below vp, so every PMOS unit in this block has 0.22 to 0.27 V across it.
xrpcas vp vpc vss sky130_fd_pr__res_high_po_5p73 l=104.8
+ $ 104.8/5.73 high poly, 6 kohm
xpref pref vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.7 ps=121.7
+ $ 5 PMOS units of 20/1 lvt, gm/ID 11.3, lvt because the regular PMOS needs 1.25 V of gate at ss
xprefcas vp vpc pref vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.7 ps=121.7
+ $ 5 PMOS units, the cascode, L 1 for a gain of 40

* tail reference
xptail ptail vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.7 ps=121.7
+ $ 5 PMOS units, 50 uA into the tail mirror's diode
xptailcas vtail_ref vpc ptail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.7 ps=121.7
+ $ matched to xptail

* buffer bias
xpbuf pbuf vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ one PMOS unit
xpbufcas vbuf vpc pbuf vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ matched to xpbuf
xbuf vbuf vbuf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ one NMOS unit, the diode that the buffer's 30-finger sinks copy

* varactor level
xpvar pvar vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1200 l=1 nf=60 ad=174 as=179.8 pd=1217.4 ps=1257.98
+ $ 60 PMOS units, 600 uA into Rvar
xpvarcas vraw vpc pvar vdd sky130_fd_pr__pfet_01v8_lvt w=1200 l=1 nf=60 ad=174 as=179.8 pd=1217.4 ps=1257.98
+ $ matched to xpvar, holds dvvar/dvdd under 0.01 V/V
* Size this branch for the fast phase, which must bring vvar's 83 pF from 0 V to
* within 1 mV of vraw in 0.5 us. The branch's 600 uA slews it most of the way
* in about 150 ns, and its 0.6 kohm source resistance settles the rest.
* Trim vvar with Rvar's length alone. Each micrometre moves vvar by about 36 mV.
xrvar vraw vdiode vss sky130_fd_pr__res_high_po_5p73 l=7.08
+ $ 7.08/5.73 high poly, 0.47 kohm with its contacts, 0.28 V
xvardiode vdiode vdiode vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=60 ad=34.8 as=35.96 pd=257.4 ps=265.98
+ $ 60 NMOS units, most of the 1.0 V at 0.13 kohm

* varactor filter
* The filter's corner sits near 500 Hz, so that the reference's noise and the
* resistors' own noise stay below the varactor bias resistors' floor near a
* PLL's loop bandwidth.
xrfilt1 vraw vfilt vss sky130_fd_pr__res_high_po_0p35 l=2040
+ $ 2040/0.35 high poly, 2 Mohm, half of the filter's resistance
xrfilt2 vfilt vvar vss sky130_fd_pr__res_high_po_0p35 l=2040
+ $ matched to xrfilt1
* Hold vvar with 83 pF in all, so that the supply ripple that the half-A
* coupling MIMs feed through their bias resistors moves it by under 2% of the
* ripple from the filter's corner up. 20 pF let vvar less vtune ripple by 7%.
xcfilt vss vvar vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 m=42 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ MOS capacitor, 42 of 20/10 in inversion at vvar, 70 pF beside the bank's 12 pF at four times the MIM's density

* tail gate filter resistor
xrtail vtail_ref vtail_gate vss sky130_fd_pr__res_high_po_0p35 l=214
+ $ 214/0.35 high poly, 214 kohm, its capacitor is in the tail mirror

* fast-charge transmission gates
xtailn vtail_ref fast vtail_gate vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ 2/0.35 lvt, kept small because its channel charge lands on the gate when fast falls
xtailp vtail_ref fast_b vtail_gate vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 10/0.35 lvt, carries the gate near 0.8 V where the NMOS is weak at ss
xvarn vraw fast vvar vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
+ $ 24/0.35 lvt, about 0.1 kohm with the PMOS, a sixth of vraw's own source resistance
xvarp vraw fast_b vvar vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 ad=27.84 as=27.84 pd=192.58 ps=192.58
+ $ 96/0.35 lvt, carries vvar near 1 V where the NMOS is off at ss
* Precharge the filter's midpoint with vvar. Left behind the two 6.9 Mohm strips,
* the poly's own capacitance there charged for microseconds after the fast phase
* and drew about 50 nA from vvar through ready at ss.
xfiltn vraw fast vfilt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ 1/0.35 lvt, the midpoint holds under a picofarad
xfiltp vraw fast_b vfilt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ 4/0.35 lvt, carries the midpoint near 1 V where the NMOS is off at ss

* power-down clamps
xoffcas vcas bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ 1/0.5, leaks 5 pA when off at ff
xoffref vtail_ref bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ matched to xoffcas
xoffgate vtail_gate bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ matched to xoffcas
xoffbuf vbuf bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ matched to xoffcas
xoffvar vvar bias_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ matched to xoffcas
xoffvp vp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ 2/0.5, turns the PMOS mirror off, regular threshold so it leaks nothing into vp
xoffvpc vpc bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ matched to xoffvp, turns the PMOS cascodes off

* tuning line capacitor
* Hold vtune as vvar is held. The half-B coupling MIMs feed a supply ripple
* into vtune through their bias resistors as the half-A ones do into vvar, and
* above a few megahertz only this capacitor keeps the two lines alike.
xcvtune vtune vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=56
+ $ 70 pF, about vvar's 83 pF, a 2.3 MHz corner with the loop filter's 1 kohm

.ends bias
