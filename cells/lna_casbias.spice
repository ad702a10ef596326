* lna_casbias
.subckt lna_casbias vdd vss en range icas cg_on cg_hi cg_lo enb

* reference mirror
* MP0 takes icas (Mc's copy of I_REF); W = 80 um at L = 0.5 um puts the mirror in weak
* inversion, Vdsat 69 mV at ss_cold, so that MP2 and MP3 stay in saturation there
XMP0 icas icas vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=16
+ ad={8*5*0.29} as={9*5*0.29} pd={8*2*(5+0.29)} ps={9*2*(5+0.29)}
* off when disabled, so MP2 and MP3 carry nothing
XMPE icas en1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcas stack: follows the nfet thresholds and I_REF, not vdd
* MP2: 3 x MP0, 93 uA at tt, 59 uA and 23 mV above Vdsat at ss_cold (operating
* points of 2026-12-24)
XMP2 vcas icas vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=240 nf=48
+ ad={24*5*0.29} as={25*5*0.29} pd={24*2*(5+0.29)} ps={25*2*(5+0.29)}
* Dt: a cascode unit's length and finger, weak inversion; 128 um keeps vcas where it
* was with the narrower mirror (V(x) 0.49 V at tt, 0.55 V at ss_cold)
XDT vcas vcas nb vss sky130_fd_pr__nfet_01v8 L=0.3 W=128 nf=64
+ ad={32*2*0.29} as={33*2*0.29} pd={32*2*(2+0.29)} ps={33*2*(2+0.29)}
* Db: M1's length, so that V(x) = Vgs(Db) - (Vgs(unit) - Vgs(Dt)) tracks M1
XDB nb nb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16
+ ad={8*5*0.29} as={9*5*0.29} pd={8*2*(5+0.29)} ps={9*2*(5+0.29)}
* holds the middle node while vcas recharges
XCNB nb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5
* discharges vcas when disabled
XMVD vcas enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* park level for the off switched net, near V(x), so that an off unit has Vgs near 0
* and its gate-drain voltage falls from vdd to about vdd - 0.5 V. vpark is 0.40 to
* 0.57 V over the corners and crossings, 19 mV under V(x) at tt and 21 mV over it at
* ff_cold (edges of func without the tone, extracted core)
* MPK: 2 of MP0's 16 fingers, 4.3 uA at tt; off with MP0 when disabled
XMPK vpark icas vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2
+ ad={1*5*0.29} as={2*5*0.29} pd={1*2*(5+0.29)} ps={2*2*(5+0.29)}
* DK: a cascode unit's length in weak inversion (16 nA/um), so that vpark tracks V(x)
* across the corners; wide, so that it sinks a falling net's charge with a small rise
XDK vpark vpark vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=256 nf=64
+ ad={32*4*0.29} as={33*4*0.29} pd={32*2*(4+0.29)} ps={33*2*(4+0.29)}
* MIM, not MOS: a MOS capacitor near the threshold gives a quarter of Cox. 1 pF: a
* falling net lifts vpark by 90 to 180 mV, and DK brings it back within 50 ns
XCK vpark vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* reservoir
* 25 pF, 10.1 x the 2.49 pF of a switched net at tt: SWL passed 3.51 pC in a high-to-low
* change from 0 V (func at tt without the RF tone, extracted core, 24 pF reservoir),
* 3 x 0.50 pF of decap and the unit gates, wiring and 512 um switch; vcas dipped 85 mV.
* From vpark a rising net swings 0.93 V, not 1.41 V, and vcas dips 57 mV at tt
XCR vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14

* recharge in the make-before-break window
* MP3: 6 x MP0, with MP2 refills the switched net's charge within the window (settle
* 44 ns at tt); its drain floats to vdd between edges, so it draws no static current
XMP3 bst3 icas vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=480 nf=96
+ ad={48*5*0.29} as={49*5*0.29} pd={48*2*(5+0.29)} ps={49*2*(5+0.29)}
XSW3 vcas wb bst3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=8
+ ad={4*2*0.29} as={5*2*0.29} pd={4*2*(2+0.29)} ps={5*2*(2+0.29)}
* Dt3, Db3: 2 x Dt, Db, switched in with MP3 (2 x MP2), so that the window's stack runs
* at the static one's density and vcas ends the window near its settled level; at 4/3
* it ended 19 mV high at tt once the parked net took less charge, and cg_on, tied to
* vcas after the break, rose with it
XDT3 vcas vcas nb3 vss sky130_fd_pr__nfet_01v8 L=0.3 W=256 nf=128
+ ad={64*2*0.29} as={65*2*0.29} pd={64*2*(2+0.29)} ps={65*2*(2+0.29)}
XDB3 nb3 nb3 sr3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=32
+ ad={16*5*0.29} as={17*5*0.29} pd={16*2*(5+0.29)} ps={17*2*(5+0.29)}
XSR3 sr3 wbb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=20
+ ad={10*2*0.29} as={11*2*0.29} pd={10*2*(2+0.29)} ps={11*2*(2+0.29)}

* cg_on
* held on CON through the window, while the rising net takes its charge from vcas;
* RON (400 kOhm) keeps it near vcas without dragging it into the reservoir's dip
XRON vcas cg_on vss sky130_fd_pr__res_high_po w=0.35 l=431
* 3.9 pF: the rising net's kick through the core's coupling (19 fF from cg_lo, 32 fF
* from cg_hi) and what MPD leaves of MPON's charge stay under 11 mV at every corner
XCON cg_on vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 m=8
* MPON ties cg_on to vcas outside the window: after the break unit A and the
* switched units share one gate voltage, so the low range's 1 : 3 split holds while
* vcas itself settles. It is also unit A's AC ground: a 0.5 pF decap alone is 130 Ohm
* at 2.45 GHz and cost 1.9 dB of gain and 0.5 dB of step. W = 256 um (20 Ohm at tt),
* half the switches' width, puts the gate on the reservoir: the step is 11.96 to
* 12.25 dB over the corners (ac, extracted core), 12.08 to 12.18 dB with ideal grounds
XMPON cg_on wbb vcas vdd sky130_fd_pr__pfet_01v8 L=0.15 W=256 nf=128
+ ad={64*2*0.29} as={65*2*0.29} pd={64*2*(2+0.29)} ps={65*2*(2+0.29)}
* twice the least inverter: MPON is off about 1 ns before the rising net's switch conducts
XWIP wbb wb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.974 as=0.974 pd=7.30 ps=7.30
XWIN wbb wb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
* MPD takes back the channel charge that MPON leaves on cg_on as it opens (cg_on rose
* 93 mV at tt and 123 mV at ff_cold without it, with CON at 0.5 pF). Its gate wd falls with wbb's rise, through a buffer of wb whose
* strong pull-down matches it, and rises slowly, so that MPD closes after MPON. W =
* 160 um, 5/8 of MPON: the channel forms while MPON is still partly on, and part of
* its charge comes from vcas
XG1P wbn wb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG1N wbn wb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG2P wd wbn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG2N wd wbn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPD cg_on wd cg_on vdd sky130_fd_pr__pfet_01v8 L=0.15 W=160 nf=80
+ ad={40*2*0.29} as={41*2*0.29} pd={40*2*(2+0.29)} ps={41*2*(2+0.29)}
* cg_on to 0 V when disabled
XMOD cg_on enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* passes the start-up's low levels, where MPON is still off
XMBY vcas bst cg_on vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up boost: vcas below the sense inverter's threshold pulls it up from vdd
* weak sense pfet (L 2 um), a few nA at vcas's level
XSP sen vcas vdd vdd sky130_fd_pr__pfet_01v8 L=2.0 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* threshold about 0.6 V
XSN sen vcas vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bstb = NAND(sen, en1)
XBP1 bstb sen vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBP2 bstb en1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBN1 bstb sen bx vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBN2 bx en1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBI1 bst bstb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBI2 bst bstb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 0.5 mA while vcas < 0.6 V
XMB vcas bstb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* input buffers
* enb for lna_mirror's switch gates
XE1P enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE1N enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE2P en1 enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XE2N en1 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR1P r1b range vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR1N r1b range vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2P r1 r1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR2N r1 r1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* make-before-break window, r1 to rd
* two RC stages of 100 kOhm and 0.2 pF, so that either edge of range meets one rising
* and one falling RC whatever the inverters' threshold: 34 ns at tt, 29 to 50 ns over
* the corners and crossings, long enough for MP3 to refill the reservoir
XRD1 r1 rdc1 vss sky130_fd_pr__res_high_po w=0.35 l=110
XCD1 rdc1 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XD1P rdm rdc1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD1N rdm rdc1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRD2 rdm rdc2 vss sky130_fd_pr__res_high_po w=0.35 l=110
XCD2 rdc2 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XD2P rd rdc2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD2N rd rdc2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD3P rdb rd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD3N rdb rd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* range logic: orh = r1 + rd, orl = r1b + rdb
XH1P orh r1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XH2P orh rdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XH1N orh r1b hx1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XH2N hx1 rdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL1P orl r1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL2P orl rd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL1N orl r1 lx1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL2N lx1 rd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* wb low only in the window, both nets on
XW1P wb orh vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XW2P wb orl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XW1N wb orh wx1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XW2N wx1 orl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* hb, lb low turn cg_hi, cg_lo on
XH3P hb orh vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XH4P hb en1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XH3N hb orh hx2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XH4N hx2 en1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XL3P lb orl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XL4P lb en1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XL3N lb orl lx2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XL4N lx2 en1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* drivers
* switches from the reservoir and the on net's AC ground: W = 512 um, 10 Ohm at tt
XSWH cg_hi hb vcas vdd sky130_fd_pr__pfet_01v8 L=0.15 W=512 nf=256
+ ad={128*2*0.29} as={129*2*0.29} pd={128*2*(2+0.29)} ps={129*2*(2+0.29)}
* park switches L = 0.5 um, W = 8 um: with its source on vpark and 1.62 V at -40 C a
* switch has about 0.3 V of overdrive, and the net falls under V(x) + Vt within 25 ns
XPDH cg_hi hb vpark vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2
+ ad={1*4*0.29} as={2*4*0.29} pd={1*2*(4+0.29)} ps={2*2*(4+0.29)}
XSWL cg_lo lb vcas vdd sky130_fd_pr__pfet_01v8 L=0.15 W=512 nf=256
+ ad={128*2*0.29} as={129*2*0.29} pd={128*2*(2+0.29)} ps={129*2*(2+0.29)}
XPDL cg_lo lb vpark vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2
+ ad={1*4*0.29} as={2*4*0.29} pd={1*2*(4+0.29)} ps={2*2*(4+0.29)}

* decaps, one a unit gate (B1..B3, C1..C3), each one of CON's eight units
XCH1 cg_hi vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCH2 cg_hi vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCH3 cg_hi vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCL1 cg_lo vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCL2 cg_lo vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCL3 cg_lo vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends lna_casbias
