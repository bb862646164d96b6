* low_side: hbridge alone, operating points of the low-side switches in each phase's state
.include $ROOT/netlist/hbridge.spice

* SUPPLIES AND RAILS
vhv vhv 0 {vhv}
vls vls 0 {vls}
vdd vdd 0 {vdd}
xgate vls 0 vgd gate_rail
xfloat vhv vfl 0 float_rail

* POINTS
.param ifull=1.575m ione=25u
* electrode level in saturation, near the test load's low electrode at full scale
.param ehigh={vhv / 2}
* sink-node level of the triode points, near the sink's knee
.param striode=0.3

* GATE LEVELS
* Each gate at the level that its shifter gives: VGD on, VSS off for the low-side, dump and discharge
* gates; VFL on, VHV off for the high-side gates. DC, so no source impedance.
* Ports: VHV VLS VGD VSS E1 E2 SN GH1 GH2 LS1H LS2H DUMPH DISH ENHB

* CATHODIC STATE: HS2 AND LS1 ON
* Triode: sink node held at striode, full-scale current into E1.
vstc stc 0 {striode}
itc vhv e1tc {ifull}
xtc vhv vls vgd 0 e1tc e2tc stc vhv vfl vgd 0 0 0 0 0 0 hbridge
* Saturation: E1 held high, the sink node drawn down by the full-scale and the code-1 current.
vefc e1fc 0 {ehigh}
ifc sfc 0 {ifull}
xfc vhv vls vgd 0 e1fc e2fc sfc vhv vfl vgd 0 0 0 0 0 0 hbridge
veoc e1oc 0 {ehigh}
ioc soc 0 {ione}
xoc vhv vls vgd 0 e1oc e2oc soc vhv vfl vgd 0 0 0 0 0 0 hbridge

* ANODIC STATE: HS1 AND LS2 ON
vsta sta 0 {striode}
ita vhv e2ta {ifull}
xta vhv vls vgd 0 e1ta e2ta sta vfl vhv 0 vgd 0 0 0 0 0 hbridge
vefa e2fa 0 {ehigh}
ifa sfa 0 {ifull}
xfa vhv vls vgd 0 e1fa e2fa sfa vfl vhv 0 vgd 0 0 0 0 0 hbridge
veoa e2oa 0 {ehigh}
ioa soa 0 {ione}
xoa vhv vls vgd 0 e1oa e2oa soa vfl vhv 0 vgd 0 0 0 0 0 hbridge

* DUMP STATE: THE DUMP ALONE ON
* The sink node drawn down by the full-scale and the code-1 current, the electrodes open.
ifd sfd 0 {ifull}
xfd vhv vls vgd 0 e1fd e2fd sfd vhv vhv 0 0 vgd 0 0 0 0 hbridge
iod sod 0 {ione}
xod vhv vls vgd 0 e1od e2od sod vhv vhv 0 0 vgd 0 0 0 0 hbridge

* DRAIN-WELL DIODES
* ls1's: the anodic pre-close state (ls2 and the dump on, both high-side switches off), the sink node
* held and a current drawn out of E1, so E1 falls below the sink node until ls1's drain-well diode
* carries it. ls2's: the cathodic pre-close state, the current drawn out of E2. Four currents a decade
* apart span the pre-close's conduction.
.param sdiode=2.5 j1=1u j2=10u j3=100u j4=1m
vs11 s11 0 {sdiode}
i11 e111 0 {j1}
x11 vhv vls vgd 0 e111 e211 s11 vhv vhv 0 vgd vgd 0 0 0 0 hbridge
vs12 s12 0 {sdiode}
i12 e112 0 {j2}
x12 vhv vls vgd 0 e112 e212 s12 vhv vhv 0 vgd vgd 0 0 0 0 hbridge
vs13 s13 0 {sdiode}
i13 e113 0 {j3}
x13 vhv vls vgd 0 e113 e213 s13 vhv vhv 0 vgd vgd 0 0 0 0 hbridge
vs14 s14 0 {sdiode}
i14 e114 0 {j4}
x14 vhv vls vgd 0 e114 e214 s14 vhv vhv 0 vgd vgd 0 0 0 0 hbridge
vs21 s21 0 {sdiode}
i21 e221 0 {j1}
x21 vhv vls vgd 0 e121 e221 s21 vhv vhv vgd 0 vgd 0 0 0 0 hbridge
vs22 s22 0 {sdiode}
i22 e222 0 {j2}
x22 vhv vls vgd 0 e122 e222 s22 vhv vhv vgd 0 vgd 0 0 0 0 hbridge
vs23 s23 0 {sdiode}
i23 e223 0 {j3}
x23 vhv vls vgd 0 e123 e223 s23 vhv vhv vgd 0 vgd 0 0 0 0 hbridge
vs24 s24 0 {sdiode}
i24 e224 0 {j4}
x24 vhv vls vgd 0 e124 e224 s24 vhv vhv vgd 0 vgd 0 0 0 0 hbridge

.control
set num_threads=1
op
* Triode: the low electrode and its drop at full scale.
let ifull = @itc[current]
let ione = @ioc[current]
let tc_drop = v(e1tc) - v(stc)
let ta_drop = v(e2ta) - v(sta)
* Saturation and dump: the sink node at full scale and at code 1.
let fc_sn = v(sfc)
let oc_sn = v(soc)
let fa_sn = v(sfa)
let oa_sn = v(soa)
let fd_sn = v(sfd)
let od_sn = v(sod)
* Diodes: the drop from the sink node to the held electrode, and the current drawn.
let u11 = v(s11) - v(e111)
let u12 = v(s12) - v(e112)
let u13 = v(s13) - v(e113)
let u14 = v(s14) - v(e114)
let u21 = v(s21) - v(e221)
let u22 = v(s22) - v(e222)
let u23 = v(s23) - v(e223)
let u24 = v(s24) - v(e224)
let d11 = @i11[current]
let d12 = @i12[current]
let d13 = @i13[current]
let d14 = @i14[current]
let d21 = @i21[current]
let d22 = @i22[current]
let d23 = @i23[current]
let d24 = @i24[current]
write low_side.raw ifull ione tc_drop ta_drop fc_sn oc_sn fa_sn oa_sn fd_sn od_sn
+ u11 u12 u13 u14 u21 u22 u23 u24 d11 d12 d13 d14 d21 d22 d23 d24
.endc
.end
