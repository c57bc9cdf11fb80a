* pn_inv sizing: V_L of one drain on a unit injector, against the driver width
* corner.sp (written by make review) holds the .lib lines, .temp and vdd.
.include corner.sp

vdd vdd 0 {vdd}
* bias as drawn in inj_bias: 1 um diode on a 6 um rppd
xmd vbp vbp vdd vdd sg13_lv_pmos w=1u l=0.13u
xr vbp 0 vdd rppd w=0.5u l=6u
* driver on, its drain loaded by one 0.5 um injector
* a second injector into 0.1 V, as a check on the extracted inj_bias bench
xmu u vbp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
vu u 0 0.1
.param wn=1u
xmn y vdd 0 0 sg13_lv_nmos w={wn} l=0.13u
xmi y vbp vdd vdd sg13_lv_pmos w=0.5u l=0.13u

.control
set num_threads=1
foreach ratio 1 2 4
  let width = $ratio * 0.5e-6
  alterparam wn = $&width
  reset
  op
  let vl_mv = v(y) * 1000
  let gap_pct = v(y) / v(vdd) * 100
  echo vl_mv_r$ratio = $&vl_mv
  echo rail_gap_pct_r$ratio = $&gap_pct
end
let unit_ua = i(vu) * 1e6
echo unit_current_ua = $&unit_ua
.endc
.end
