trim_block: bs_bias and bs_trim on replica Wilson input stacks
* ---------------------------------------------------------------------------
* trim_block.sp  trim and bias blocks at the operating point
* ---------------------------------------------------------------------------

* Corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.temp 27

.include ../blocks/bs_bias.spice
.include ../blocks/bs_trim.spice

* ---------------------------------------------------------------------------
* Supplies and logic
* ---------------------------------------------------------------------------

VDDB    vddb    0       {vdd}
VDDT    vddt    0       {vdd}

* The trim code is the voltage on code; parkset is 0 or 1.
VCODE   code    0       0
VPARK   parkset 0       0
BPARK   park    0       v = {vdd} * v(parkset)
BT0     t0      0       v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
BT1     t1      0       v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
BT2     t2      0       v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
BT3     t3      0       v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
BT4     t4      0       v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
BT5     t5      0       v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

* ---------------------------------------------------------------------------
* Norton sources of the receive channel
* ---------------------------------------------------------------------------

IIN     0       nin     6u
RIN     nin     0       5meg
CIN     nin     0       0.2p
VMIN    nin     iin     0

IREF    0       nref    6u
RREF    nref    0       5meg
CREF    nref    0       0.2p
VMREF   nref    iref    0

IIB     0       nib     6u
RIB     nib     0       5meg
CIB     nib     0       0.2p
VMIB    nib     ib      0

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------

XBIAS   vddb 0 ib nb pb pbl bs_bias
XTRIM   vddt 0 iin iref ain aref park t0 t1 t2 t3 t4 t5 nb pb bs_trim

* ---------------------------------------------------------------------------
* Replica Wilson input stacks and bias consumers
* ---------------------------------------------------------------------------

VMAIN   ain     sa      0
XA3     sa      sa      xa      xa      sky130_fd_pr__nfet_01v8_lvt w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XA2     xa      xa      0       0       sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8  as=5.8  pd=40.58 ps=40.58

VMAREF  aref    sr      0
XR3     sr      sr      xr      xr      sky130_fd_pr__nfet_01v8_lvt w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR2     xr      xr      0       0       sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8  as=5.8  pd=40.58 ps=40.58

* One NB sink and one bleed, drains at typical voltages
VSINK   sink    0       0.5
XSINK   sink    nb      0       0       sky130_fd_pr__nfet_01v8     w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VBLEED  bleed   0       {vdd - 0.7}
XBLEED  bleed   pbl     vddx    vddx    sky130_fd_pr__pfet_01v8     w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
VDDX    vddx    0       {vdd}

* ---------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------

.control
save all @m.xtrim.xpa.xm1.msky130_fd_pr__pfet_01v8[id]

* Code sweeps; with PARK = 0 itrim takes IIN - IREF out of AIN - AREF
dc vcode 0 63 1
let idiff = i(vmain) - i(vmaref)
let itrim = idiff - (i(vmin) - i(vmref))
let idiff_park0_code0 = idiff[0]
let idiff_park0_code32 = idiff[32]
let idiff_park0_code63 = idiff[63]
let itrim_park0_code0 = itrim[0]
let itrim_park0_code32 = itrim[32]
let itrim_park0_code63 = itrim[63]
let iu_from_codes = (itrim[63] - itrim[0]) / 126
let step = itrim[1,63] - itrim[0,62]
let iu_step_min = vecmin(step) / 2
let iu_step_max = vecmax(step) / 2
print idiff_park0_code0 idiff_park0_code32 idiff_park0_code63
print itrim_park0_code0 itrim_park0_code32 itrim_park0_code63
print iu_from_codes iu_step_min iu_step_max

alter vpark dc = 1
dc vcode 0 63 1
let idiff = i(vmain) - i(vmaref)
let idiff_park1_code0 = idiff[0]
let idiff_park1_code32 = idiff[32]
let idiff_park1_code63 = idiff[63]
let step = idiff[1,63] - idiff[0,62]
let iu_step_min_park1 = vecmin(step) / 2
let iu_step_max_park1 = vecmax(step) / 2
print idiff_park1_code0 idiff_park1_code32 idiff_park1_code63
print iu_step_min_park1 iu_step_max_park1

* Both PARK states at code 63
alter vcode dc = 63
dc vpark 0 1 1
let v_ib = v(ib)[0]
let ib_room = v(vddb)[0] - v(ib)[0]
let v_pb = v(pb)[0]
let v_pbl = v(pbl)[0]
let i_bleed = i(vbleed)[0]
let i_sink = -i(vsink)[0]
let v_iin_park0 = v(iin)[0]
let v_iin_park1 = v(iin)[1]
let iin_move = v_iin_park1 - v_iin_park0
let v_iref_park0 = v(iref)[0]
let v_iref_park1 = v(iref)[1]
let iref_move = v_iref_park1 - v_iref_park0
let v_ain_park0 = v(ain)[0]
let v_ain_park1 = v(ain)[1]
let v_aref_park0 = v(aref)[0]
let v_aref_park1 = v(aref)[1]
let i_bias_park0 = -i(vddb)[0]
let i_bias_park1 = -i(vddb)[1]
let i_trim_park0 = -i(vddt)[0]
let i_trim_park1 = -i(vddt)[1]
let i_bias_with_ib = i_bias_park0 + i(vmib)[0]
print v_ib ib_room v_pb v_pbl i_bleed i_sink
print v_iin_park0 v_iin_park1 iin_move v_iref_park0 v_iref_park1 iref_move
print v_ain_park0 v_ain_park1 v_aref_park0 v_aref_park1
print i_bias_park0 i_bias_park1 i_bias_with_ib i_trim_park0 i_trim_park1

* Unit headroom, bit 5 steered to AIN
alter vpark dc = 0
op
let iu = @m.xtrim.xdac.xu0_0.msky130_fd_pr__pfet_01v8[id]
let unit_vsd = v(vddt) - v(xtrim.xdac.d5)
let unit_vdsat = @m.xtrim.xdac.xu5_0.msky130_fd_pr__pfet_01v8[vdsat]
let unit_headroom = unit_vsd - unit_vdsat
print iu unit_vsd unit_vdsat unit_headroom

* Copy headroom; XPA is two devices in series and the drain-side one must saturate
alter vpark dc = 1
op
let pa_vsd = v(vddt) - v(xtrim.oa)
let pa_vdsat = @m.xtrim.xpa.xm2.msky130_fd_pr__pfet_01v8[vdsat]
let pa_headroom = v(xtrim.xpa.m) - v(xtrim.oa) - pa_vdsat
let sink_vds = v(xtrim.cg)
let sink_headroom = sink_vds - @m.xtrim.xmcs.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print pa_vsd pa_vdsat pa_headroom sink_vds sink_headroom

* Copy gm/Id from a 1 % step of IREF
dc iref 5.97u 6.03u 0.06u
let pa_id = @m.xtrim.xpa.xm1.msky130_fd_pr__pfet_01v8[id]
let pa_gm_over_id = (pa_id[1] - pa_id[0]) / (v(xtrim.cg)[0] - v(xtrim.cg)[1]) / pa_id[1]
print pa_gm_over_id

.endc

.end
