* case 2: PN driver into one injected receiver, real net against fixture plus STA lookup, tt, schematic

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 25
.param vdd=1.2 tr=33.33p cwire=0.5f
.param crise=0 cfall=0

.subckt inj_bias vbp vdd
xdiode vbp vbp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xref vbp 0 0 rppd w=0.5u l=10u
.ends

* pn_inv1 input, its output on a reference injector
.subckt unit_load a vbp vdd
xinj a vbp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xdrv y a 0 0 sg13_lv_nmos w=1u l=0.13u
xterm y vbp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends

* one drain of pn_inv4 (Y0) driving a net with one receiver
.subckt path in y vddf
xbias vbp vddf inj_bias
xdrv y in 0 0 sg13_lv_nmos w=1u l=0.13u
xrcv y vbp vddf unit_load
.ends

* pn_inv1 input alone, for charge over swing
.subckt receiver a vddf
xbias vbp vddf inj_bias
xrcv a vbp vddf unit_load
.ends

vddf vddf 0 {vdd}
vin in 0 pwl(0 {vdd} 200p {vdd} {200p+tr} 0 700p 0 {700p+tr} {vdd})

* real net: receiver plus a short wire
xa in ya vddf path
cwa ya 0 {cwire}

* fixture plus lookup at the receiver's Liberty capacitance plus the wire
xr in yr vddf path
cwr yr 0 {crise+cwire}
xf in yf vddf path
cwf yf 0 {cfall+cwire}
x4 in y4 vddf path
cw4 y4 0 {4.0f+cwire}
x6 in y6 vddf path
cw6 y6 0 {6.1f+cwire}

* fall arc through a fixture that holds -crise, looked up at cfall
xg in yg vddf path
cwg yg 0 {cfall-crise+cwire}

* charge over swing of the receiver input, edge as vin
vq q 0 pwl(0 0 200p 0 {200p+tr} {vdd} 700p {vdd} {700p+tr} 0)
xq q vddf receiver

.control
set num_threads=1
let s = 1e12
let f = 1e15

* pass 1: charge over swing over the ramp
tran 1p 1.2n 0 1p
meas tran qrise integ i(vq) from=200p to=233.33p
meas tran qfall integ i(vq) from=700p to=733.33p
let cr = -qrise/1.2
let cf = qfall/1.2
let v = cr*f
echo "rcv_rise_cap_ff = $&v"
let v = cf*f
echo "rcv_fall_cap_ff = $&v"

* pass 2: real net against lookups
alterparam crise = $&cr
alterparam cfall = $&cf
reset
tran 1p 1.2n 0 1p
meas tran real_rise trig v(in) val=0.6 fall=1 targ v(ya) val=0.6 rise=1
meas tran real_fall trig v(in) val=0.6 rise=1 targ v(ya) val=0.6 fall=1
meas tran own_rise trig v(in) val=0.6 fall=1 targ v(yr) val=0.6 rise=1
meas tran own_fall trig v(in) val=0.6 rise=1 targ v(yf) val=0.6 fall=1
meas tran p4_rise trig v(in) val=0.6 fall=1 targ v(y4) val=0.6 rise=1
meas tran p4_fall trig v(in) val=0.6 rise=1 targ v(y4) val=0.6 fall=1
meas tran p6_rise trig v(in) val=0.6 fall=1 targ v(y6) val=0.6 rise=1
meas tran p6_fall trig v(in) val=0.6 rise=1 targ v(y6) val=0.6 fall=1
meas tran neg_fall trig v(in) val=0.6 rise=1 targ v(yg) val=0.6 fall=1
let v = real_rise*s
echo "real_rise_ps = $&v"
let v = real_fall*s
echo "real_fall_ps = $&v"
let v = own_rise*s
echo "lookup_own_rise_ps = $&v"
let v = own_fall*s
echo "lookup_own_fall_ps = $&v"
let v = p4_rise*s
echo "lookup_4f0_rise_ps = $&v"
let v = p4_fall*s
echo "lookup_4f0_fall_ps = $&v"
let v = p6_rise*s
echo "lookup_6f1_rise_ps = $&v"
let v = p6_fall*s
echo "lookup_6f1_fall_ps = $&v"
let v = (own_rise/real_rise-1)*100
echo "error_own_rise_pct = $&v"
let v = (p4_rise/real_rise-1)*100
echo "error_4f0_rise_pct = $&v"
let v = (p6_rise/real_rise-1)*100
echo "error_6f1_rise_pct = $&v"
let v = (own_fall/real_fall-1)*100
echo "error_own_fall_pct = $&v"
let v = neg_fall*s
echo "negfix_fall_ps = $&v"
let v = (neg_fall/real_fall-1)*100
echo "error_negfix_fall_pct = $&v"

.endc
.end
