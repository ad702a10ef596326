TULVAG model block: input stage with rfout AC-shorted, both ranges
* the short is a 1 uF bench capacitor from rfout to vdd, read through a 0 V probe
.include dut.inc
.include fixture.inc
Vs src 0 dc 0 ac 1
Rs src rfin 50
Vsh rfout nsh 0
Csh nsh vdd 1u
.control
set wr_singlescale
set wr_vecnames
op
let vout_hi = v(rfout)
let vx_hi = v(xdut.x)
let vdsat_hi = @CASCODE_A[vdsat]
let vs_hi = v(xdut.s)
let vdsat1_hi = @INPUT_M1[vdsat]
let gds1_hi = @INPUT_M1[gds]
let id_m1 = @INPUT_M1[id]
print vout_hi vx_hi vdsat_hi vs_hi vdsat1_hi gds1_hi id_m1
ac lin 21 2.35e9 2.55e9
wrdata gm_hi.txt v(src) i(vsh)
alter vrange dc=0
op
let vout_lo = v(rfout)
let vx_lo = v(xdut.x)
let vdsat_lo = @CASCODE_A[vdsat]
let vs_lo = v(xdut.s)
let vdsat1_lo = @INPUT_M1[vdsat]
let gds1_lo = @INPUT_M1[gds]
print vout_lo vx_lo vdsat_lo vs_lo vdsat1_lo gds1_lo
ac lin 21 2.35e9 2.55e9
wrdata gm_lo.txt v(src) i(vsh)
.endc
.end
