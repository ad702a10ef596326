* lna_casbias: cascode-gate bias of the split cascode, with its range and enable drivers.
* Ports: vdd vss en range icas cg_on cg_hi cg_lo enb
*   icas  : sunk by Mc in lna_mirror (~25 uA, a copy of I_REF); enters the pfet diode MP0 here.
*   vcas  : the Vcas rail = top of a diode stack (Dt on Db) fed by MP2 (2.5 x icas); it is also the
*           reservoir rail of the drivers (Cres >= 10 x the 3-unit decap that a driver switches).
*   cg_on : vcas through its own res_high_po Ron into its own decap (unit A).
*   cg_hi, cg_lo : pfet switch from vcas / nfet pull-down, make-before-break on a range change.
*   enb   : NOT en, drives lna_mirror's pull-downs.
* Vcas = Vgs(Dt) + Vgs(Db): Dt is a cascode-unit replica (L = 0.3 um, 2 um fingers) and Db an
* L = 0.15 um nfet like M1, so Vcas follows the nfet thresholds and I_REF (through icas), not vdd.
* V(x) = Vcas - Vgs(unit) = Vgs(Db) - (Vgs(unit) - Vgs(Dt)).
* Supply: icas (~25 uA) + MP2 (3 x icas) + logic leakage < 0.1 mA; MP3 (4 x icas) only for ~20 ns after a range edge.
.subckt lna_casbias vdd vss en range icas cg_on cg_hi cg_lo enb

*---- reference mirror and Vcas stack ------------------------------------------------------
* MP0: pfet diode for icas; L = 0.5 um (lower |Vth| and Vdsat than L = 1); at ss_cold MP2 and MP3 still leave saturation (docs/notes/casbias-ss-cold-headroom.md)
XMP0 icas icas vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=4 ad=5.8 as=5.8 pd=2.32 ps=22.3
* MPE: pulls MP0's gate to vdd when disabled, so MP2 carries nothing
XMPE icas en1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MP2: 3 x MP0 (same finger), ~65 uA into the stack; weak-inversion gm of Dt, Db sets the reservoir's recovery
XMP2 vcas icas vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=60 nf=12 ad=17.4 as=17.4 pd=6.96 ps=27
* MP3: 4 x MP0, ~90 uA that recharges the reservoir during the make-before-break window only
XMP3 bst3 icas vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=16 ad=23.2 as=23.2 pd=9.28 ps=29.3
* SW3: connects MP3 to vcas while wb is low (both range nets on)
XSW3 vcas wb bst3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=1.16 as=1.16 pd=1.16 ps=9.16
* Dt: replica of a cascode unit (L 0.3, 2 um fingers) at 0.7 uA/um: weak inversion for gm (reservoir recovery), Vgs ~0.15 V below a unit's
XDT vcas vcas nb vss sky130_fd_pr__nfet_01v8 L=0.3 W=96 nf=48 ad=27.8 as=27.8 pd=27.8 ps=35.8
* Db: L = 0.15 like M1, 5 um fingers at 0.8 uA/um, sets V(x) ~ Vgs(Db) - 0.1 V ~ 0.47 V at tt
XDB nb nb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad=23.2 as=23.2 pd=9.28 ps=29.3
XCNB nb vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
* CNB: 10 pF holds the middle node while vcas recharges, so recovery is set by Dt alone (tau = Cres nVt / I)
* MVD: discharges vcas when disabled
XMVD vcas enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
*---- reservoir -----------------------------------------------------------------------------
XCR1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
XCR2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1
* CR1, CR2: 2 x 8 pF = 16 pF, 10.7 x the 1.5 pF of one driver's three unit decaps (>= 10 x)
*---- cg_on: own resistor and decap ----------------------------------------------------------
XRON vcas cg_on vss sky130_fd_pr__res_high_po w=0.35 l=107
* RON: ~100 kOhm (1229 -> 306 squares at 325 ohm/sq), with CON and unit A's gate ~70 ns: short enough that
* cg_on follows Vcas after enable (400 kOhm lagged 130 mV at 1.15 us, docs/notes/casbias-cg-on-startup.md),
* long enough to hold cg_on's dip on a range change to ~10 mV (R3, func bench)
XCON cg_on vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* CON: 0.5 pF for unit A (X = 130 Ohm at 2.45 GHz, 4 x below the unit's Cgs of 0.12 pF)
* MOD: cg_on to 0 V when disabled
XMOD cg_on enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MBY: bypasses RON during start-up boost so cg_on follows vcas
XMBY vcas bst cg_on vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
*---- start-up boost: vcas below the sense inverter's threshold pulls it up from vdd ----------------
* SP: weak sense pfet (L 2 um): a few nA when vcas sits at its level
XSP sen vcas vdd vdd sky130_fd_pr__pfet_01v8 L=2.0 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* SN: sense nfet, threshold ~0.6 V
XSN sen vcas vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* NAND(sen, en1) -> bstb
XBP1 bstb sen vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBP2 bstb en1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBN1 bstb sen bx vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBN2 bx en1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* bst = NOT bstb (gate of MBY)
XBI1 bst bstb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBI2 bst bstb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* MB: boost pfet, ~0.5 mA while vcas < ~0.6 V
XMB vcas bstb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=1.16 as=1.16 pd=1.16 ps=9.16
*---- input buffers --------------------------------------------------------------------------
* enb = NOT en, sized for lna_mirror's switch gates
XE1P enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE1N enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* en1: buffered en for the logic
XE2P en1 enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XE2N en1 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* r1b = NOT range
XR1P r1b range vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR1N r1b range vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* r1 = range, buffered
XR2P r1 r1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR2N r1 r1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
*---- make-before-break delay: r1 -> RD/CD -> two inverters -> rd ----------------------------
XRD r1 rdc vss sky130_fd_pr__res_high_po w=0.35 l=160
* RD: ~150 kOhm, with CD ~20 ns: longer than a rising gate needs to reach Vcas through its switch
XCD rdc vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* CD: 0.2 pF
XD1P rdbn rdc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD1N rdbn rdc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2P rd rdbn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD2N rd rdbn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
*---- range logic: on_hi = en (r1 + rd), on_lo = en (r1b + rdb) --------------------------------
* orh = r1 + rd = NAND(r1b, rdbn);  orl = r1b + rdbn = NAND(r1, rd)
XH1P orh r1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XH2P orh rdbn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XH1N orh r1b hx1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XH2N hx1 rdbn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL1P orl r1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL2P orl rd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL1N orl r1 lx1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL2N lx1 rd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* wb = NAND(orh, orl): low only in the make-before-break window (both nets on)
XW1P wb orh vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XW2P wb orl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XW1N wb orh wx1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XW2N wx1 orl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* hb = NAND(en1, orh): low turns cg_hi on;  lb = NAND(en1, orl)
XH3P hb orh vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XH4P hb en1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XH3N hb orh hx2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XH4N hx2 en1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XL3P lb orl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XL4P lb en1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XL3N lb orl lx2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XL4N lx2 en1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
*---- drivers --------------------------------------------------------------------------------
* SWH: switch from the reservoir; the 1.5 pF net rises to Vcas within the ~20 ns make-before-break window (func_tt)
XSWH cg_hi hb vcas vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=4 ad=2.32 as=2.32 pd=2.32 ps=10.3
* PDH: pull-down of cg_hi
XPDH cg_hi hb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* SWL: as SWH
XSWL cg_lo lb vcas vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=4 ad=2.32 as=2.32 pd=2.32 ps=10.3
* PDL: pull-down of cg_lo
XPDL cg_lo lb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
*---- unit gate decaps, 1 : 3 : 3 ------------------------------------------------------------
XCH1 cg_hi vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCH2 cg_hi vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCH3 cg_hi vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCL1 cg_lo vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCL2 cg_lo vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCL3 cg_lo vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* CH1..3, CL1..3: 0.5 pF each, one per unit gate (B1..B3, C1..C3), as CON
.ends lna_casbias
