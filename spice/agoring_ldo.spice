* ==============================================================================
* agoring_ldo.spice        Ring-supply regulator
* ==============================================================================

* fb is the error amplifier's feedback input. agoring_top ties it to div, and
* the loop testbench opens the loop there. ibias takes a current (about 1.5 uA
* at 27 C) flowing in from the beta multiplier.
.subckt agoring_ldo vref fb div vring ibias vdd vss

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
xmb   ibias ibias vss   vss  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
* Tail at three times ibias, for gm and slew into the pass gate. With the
* divider that keeps the regulator within 30 uA at ff and 125 C, where ibias
* is about 2.2 uA and the low-resistor divider draws about 22 uA.
xmta  tail  ibias vss   vss  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmtb  tail  ibias vss   vss  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmtc  tail  ibias vss   vss  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
* fb on the diode side, so a rising fb raises the pass gate
xm1   mir   fb    tail  vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
xm2   gate  vref  tail  vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
* Wide, so the gate rises to within about 0.15 V of vdd. The pass needs that
* at ff and 125 C with every ring stopped.
xm3   mir   mir   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58
xm4   gate  mir   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    ad=4.64  as=4.64  pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* Miller capacitor across the pass device, so the dominant pole sits on the
* gate and C_ring's pole moves out to gm of the pass over C_ring. About 3.3 pF
* puts unity gain near 1.6 MHz at 27 C with every ring stopped.
xcc   cz    vring sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* about 15 kohm, above 1/gm of the pass at the minimum load, so the zero sits
* in the left half-plane near C_ring's pole
xrz   gate  cz    vss   sky130_fd_pr__res_high_po_0p69 l=30

* ------------------------------------------------------------------------------
* Pass device
* ------------------------------------------------------------------------------
* l=1 rather than the minimum, because at l=0.35 the pass leaks 0.7 uA a
* micron at ff and 125 C with its gate near vdd, more than the minimum load.
* 256 um carries eight rings with 40 mV across it at ss and -40 C.
xmpa  vring gate  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58
xmpb  vring gate  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58
xmpc  vring gate  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58
xmpd  vring gate  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58
xmpe  vring gate  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58
xmpf  vring gate  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58
xmpg  vring gate  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58
xmph  vring gate  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58
xmpi  vring gate  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58
xmpj  vring gate  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58
xmpk  vring gate  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58
xmpl  vring gate  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58
xmpm  vring gate  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58
xmpn  vring gate  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58
xmpo  vring gate  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58
xmpp  vring gate  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* Divider and minimum load
* ------------------------------------------------------------------------------
* 79 equal units of about 1 kohm, 19 above div and 60 below, so vring sits at
* vref*79/60. The string draws about 20 uA and is also the minimum load.
xrd00  vring d01   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd01  d01   d02   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd02  d02   d03   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd03  d03   d04   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd04  d04   d05   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd05  d05   d06   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd06  d06   d07   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd07  d07   d08   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd08  d08   d09   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd09  d09   d10   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd10  d10   d11   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd11  d11   d12   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd12  d12   d13   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd13  d13   d14   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd14  d14   d15   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd15  d15   d16   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd16  d16   d17   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd17  d17   d18   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd18  d18   div   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd19  div   d20   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd20  d20   d21   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd21  d21   d22   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd22  d22   d23   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd23  d23   d24   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd24  d24   d25   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd25  d25   d26   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd26  d26   d27   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd27  d27   d28   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd28  d28   d29   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd29  d29   d30   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd30  d30   d31   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd31  d31   d32   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd32  d32   d33   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd33  d33   d34   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd34  d34   d35   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd35  d35   d36   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd36  d36   d37   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd37  d37   d38   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd38  d38   d39   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd39  d39   d40   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd40  d40   d41   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd41  d41   d42   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd42  d42   d43   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd43  d43   d44   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd44  d44   d45   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd45  d45   d46   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd46  d46   d47   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd47  d47   d48   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd48  d48   d49   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd49  d49   d50   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd50  d50   d51   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd51  d51   d52   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd52  d52   d53   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd53  d53   d54   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd54  d54   d55   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd55  d55   d56   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd56  d56   d57   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd57  d57   d58   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd58  d58   d59   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd59  d59   d60   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd60  d60   d61   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd61  d61   d62   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd62  d62   d63   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd63  d63   d64   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd64  d64   d65   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd65  d65   d66   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd66  d66   d67   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd67  d67   d68   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd68  d68   d69   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd69  d69   d70   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd70  d70   d71   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd71  d71   d72   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd72  d72   d73   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd73  d73   d74   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd74  d74   d75   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd75  d75   d76   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd76  d76   d77   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd77  d77   d78   vss  sky130_fd_pr__res_high_po_0p69 l=1
xrd78  d78   vss   vss  sky130_fd_pr__res_high_po_0p69 l=1

* ------------------------------------------------------------------------------
* C_ring
* ------------------------------------------------------------------------------
* about 26 pF, which holds one ring's 80 fC a period to about 3 mV
xcra  vring vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcrb  vring vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcrc  vring vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcrd  vring vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcre  vring vss   sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
cw1   gate  vss   20f
cw2   mir   vss   5f
cw3   tail  vss   5f
cw4   div   vss   10f
cw5   vring vss   100f

.ends agoring_ldo
