* tubias: the negative charge pump behind the supply study's attempt 3 (doc/supply-attempts.md): a
* cross-coupled two-phase inverting pump (1 : -1) from the global supply to the rail VNN, its clock a
* three-stage current-starved ring. A template: analysis/supply_attempts.tcl pump fills @PDK_ROOT@,
* @CORNER@ (the kit's section), @TEMP@, @VDD@ and @IL@ (the current the pair sinks into VNN) and runs
* it at every corner of the full form; it prints `key value` lines.
* An ideal current source (IREF) stands for the reference branch that would bias the ring. Every MIM
* capacitor carries a bottom-plate capacitance of 1 % of its own to ground, which the kit's model lacks.
* The nfets to VNN sit in an isolated p-well (deep n-well) on VNN; the ground switches' n-well is on
* ground, their source. A 1 ns largest step and reltol 1e-4: with 5 ns steps the supply current's
* average read 2 to 6 nA low and VNN wandered from one clock period to the next.
* Figures over ten whole clock periods from the first clock edge after half the run.
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.param vdd=@VDD@
.param il=@IL@
.temp @TEMP@
.param iref=4n mr=1 lb=1 lps=0.3 wps=0.42 lpsw=0.25 lb2=0.5 lb2p=0.35
.param wmp=0.8 lmp=1 wmn=1 lmn=0.15 wdp=1 wdn=0.42 ldp=0.15 ldn=0.15 lnsw=0.3
.param tstop=150u
.param wf=19 lf=19
.param wo=16 lo=16
.param cbp=0.01
.csparam tstop={tstop}
.csparam vdd={vdd}
.csparam il={il}

.subckt inv in out vdd vss wnn=0.42 lnn=0.15 wpp=0.42 lpp=0.15
XP out in vdd vdd sky130_fd_pr__pfet_01v8 L={lpp} W={wpp} nf=1 m=1
XN out in vss vss sky130_fd_pr__nfet_01v8 L={lnn} W={wnn} nf=1 m=1
.ends

* supply (split in three 0 V sources only to report ring/buffer/driver currents), bias, load (DC sink into VNN)
VDD vdd 0 {vdd}
VR vdd vddr 0
VB vdd vddb 0
VD vdd vddd 0
IREF vddr nb {iref}
IL 0 vnn {il}

* bias: IREF (ideal, stands for one branch of the reference mirror) into an nfet diode; one nfet mirror
* branch (1:1, a second IREF) feeds a pfet diode; nb/pb starve pull-down/pull-up of every ring stage
XMB nb nb 0 0 sky130_fd_pr__nfet_01v8 L={lb} W=0.42 nf=1 m=1
XMBP pb nb 0 0 sky130_fd_pr__nfet_01v8 L={lb} W=0.42 nf=1 m=1
XMPB pb pb vddr vddr sky130_fd_pr__pfet_01v8 L={lps} W={wps} nf=1 m=1

* 3-stage current-starved ring (both edges starved, 50 % duty): pfet starving sources L 0.3, pfet switches
* L 0.25, nfet switches L 0.3 (clock 0.56 to 0.92 MHz over the 45 corners, doc/supply-attempts.md)
XT1 t1 pb vddr vddr sky130_fd_pr__pfet_01v8 L={lps} W={wps} nf=1 m={mr}
XP1 r1 r3 t1 vddr sky130_fd_pr__pfet_01v8 L={lpsw} W=0.42 nf=1 m=1
XN1 r1 r3 s1 0 sky130_fd_pr__nfet_01v8 L={lnsw} W=0.42 nf=1 m=1
XS1 s1 nb 0 0 sky130_fd_pr__nfet_01v8 L={lb} W=0.42 nf=1 m={mr}
XT2 t2 pb vddr vddr sky130_fd_pr__pfet_01v8 L={lps} W={wps} nf=1 m={mr}
XP2 r2 r1 t2 vddr sky130_fd_pr__pfet_01v8 L={lpsw} W=0.42 nf=1 m=1
XN2 r2 r1 s2 0 sky130_fd_pr__nfet_01v8 L={lnsw} W=0.42 nf=1 m=1
XS2 s2 nb 0 0 sky130_fd_pr__nfet_01v8 L={lb} W=0.42 nf=1 m={mr}
XT3 t3 pb vddr vddr sky130_fd_pr__pfet_01v8 L={lps} W={wps} nf=1 m={mr}
XP3 r3 r2 t3 vddr sky130_fd_pr__pfet_01v8 L={lpsw} W=0.42 nf=1 m=1
XN3 r3 r2 s3 0 sky130_fd_pr__nfet_01v8 L={lnsw} W=0.42 nf=1 m=1
XS3 s3 nb 0 0 sky130_fd_pr__nfet_01v8 L={lb} W=0.42 nf=1 m={mr}
.ic v(r1)=0 v(r2)={vdd} v(r3)=0

* buffers: B1 = a copy of a ring stage (starved both ways: same threshold as the ring, crowbar bounded by
* the starving pair); B2 weak (pfet L=0.35, nfet L=0.5: little crowbar on B1's slow edges); B2B, B3 minimum
* inverters give the drivers fast edges (ck, ckb)
XT4 t4 pb vddb vddb sky130_fd_pr__pfet_01v8 L={lps} W={wps} nf=1 m={mr}
XP4 b1 r3 t4 vddb sky130_fd_pr__pfet_01v8 L={lpsw} W=0.42 nf=1 m=1
XN4 b1 r3 s4 0 sky130_fd_pr__nfet_01v8 L={lnsw} W=0.42 nf=1 m=1
XS4 s4 nb 0 0 sky130_fd_pr__nfet_01v8 L={lb} W=0.42 nf=1 m={mr}
XB2P ck0 b1 vddb vddb sky130_fd_pr__pfet_01v8 L={lb2p} W=0.42 nf=1 m=1
XB2N ck0 b1 0 0 sky130_fd_pr__nfet_01v8 L={lb2} W=0.42 nf=1 m=1
XB2B ck0 ck vddb 0 inv
XB3 ck ckb vddb 0 inv
* cap drivers (plain regular-Vt inverters, pfet W 1, nfet W 0.42, L 0.15: low-Vt pfets would leak in fs/ff 80 C)
XD1P p1 ck vddd vddd sky130_fd_pr__pfet_01v8 L={ldp} W={wdp} nf=1 m=1
XD1N p1 ck 0 0 sky130_fd_pr__nfet_01v8 L={ldn} W={wdn} nf=1 m=1
XD2P p2 ckb vddd vddd sky130_fd_pr__pfet_01v8 L={ldp} W={wdp} nf=1 m=1
XD2N p2 ckb 0 0 sky130_fd_pr__nfet_01v8 L={ldn} W={wdn} nf=1 m=1

* flying caps (c0 top = x, c1 bottom = driven plate) + bottom-plate parasitic (1 % of the MIM)
XC1 x1 p1 sky130_fd_pr__cap_mim_m3_1 W={wf} L={lf} MF=1 m=1
XC2 x2 p2 sky130_fd_pr__cap_mim_m3_1 W={wf} L={lf} MF=1 m=1
CP1 p1 0 {cbp*2f*wf*lf}
CP2 p2 0 {cbp*2f*wf*lf}

* cross-coupled switches: pfets (lvt W=0.8 L=1: just strong enough at sf 0 C/0.81 V; lvt pfet leaks ~12 nA/um at fs 80 C
* and its gate charge is lost every cycle, so it is kept small; n-well on GND = their
* source) to GND; nfets (lvt) to VNN, each in an isolated p-well (deep n-well) whose body is tied to VNN
XMP1 x1 x2 0 0 sky130_fd_pr__pfet_01v8_lvt L={lmp} W={wmp} nf=1 m=1
XMP2 x2 x1 0 0 sky130_fd_pr__pfet_01v8_lvt L={lmp} W={wmp} nf=1 m=1
XMN1 x1 x2 vnn vnn sky130_fd_pr__nfet_01v8_lvt L={lmn} W={wmn} nf=1 m=1
XMN2 x2 x1 vnn vnn sky130_fd_pr__nfet_01v8_lvt L={lmn} W={wmn} nf=1 m=1

* output reservoir (bottom plate on GND)
XCO vnn 0 sky130_fd_pr__cap_mim_m3_1 W={wo} L={lo} MF=1 m=1

.option method=gear reltol=1e-4
.control
tran 1n $&tstop 0 1n uic
let tst = tstop/2
let vh = vdd/2
meas tran ta when v(ck)=vh rise=1 td=tst
meas tran tb when v(ck)=vh rise=11 td=tst
let fclk = 10/(tb-ta)
meas tran vnn_mean avg v(vnn) from=ta to=tb
meas tran vnn_max max v(vnn) from=ta to=tb
meas tran vnn_min min v(vnn) from=ta to=tb
meas tran ivdd_n avg i(vdd) from=ta to=tb
meas tran ir avg i(vr) from=ta to=tb
meas tran ib avg i(vb) from=ta to=tb
meas tran id avg i(vd) from=ta to=tb
let vnn_pp = vnn_max - vnn_min
let ivdd = -ivdd_n
let ilv = il
let vset = 0.95*vnn_mean
meas tran tset when v(vnn)=vset fall=1
echo "vnn_mean $&vnn_mean"
echo "vnn_pp $&vnn_pp"
echo "vnn_max $&vnn_max"
echo "fclk $&fclk"
echo "ivdd $&ivdd"
echo "il $&ilv"
let ovh = ivdd - ilv
echo "overhead $&ovh"
echo "tset $&tset"
let iring=ir
let ibuf=ib
let idrv=id
echo "iring $&iring"
echo "ibuf $&ibuf"
echo "idrv $&idrv"
.endc
.end
