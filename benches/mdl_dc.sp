* mdl_dc: worst MDL output levels against the load threshold, written by tcl/bench/mdl_dc.tcl

vdd vdd 0 {vdd}

* bias and loads from a supply of their own, as in the fixture
vfx vddf 0 {vdd}

* one swept input for the threshold stage of every row
vsweep vm_in 0 0

* pn_inv1, A high, every output on a pn_inv1 input
xpn_inv1_bias pn_inv1_vbp pn_inv1_vbn vddf 0 inj_bias
vpn_inv1_a pn_inv1_a 0 {vdd}
xpn_inv1 pn_inv1_a pn_inv1_vbp pn_inv1_y vdd 0 pn_inv1
vpn_inv1_y pn_inv1_y_load pn_inv1_y 0
xpn_inv1_y_load pn_inv1_y_load pn_inv1_vbp pn_inv1_y_load_y vddf 0 pn_inv1

* pn_inv1 load stage threshold, its output on the reference injector
xpn_inv1_vm vm_in pn_inv1_vbp pn_inv1_vm_out vddf 0 pn_inv1
xpn_inv1_vm_ref pn_inv1_vm_out pn_inv1_vbp vddf vddf sg13_lv_pmos w=1.0u l=0.25u

* pn_inv4, A high, every output on a pn_inv1 input
xpn_inv4_bias pn_inv4_vbp pn_inv4_vbn vddf 0 inj_bias
vpn_inv4_a pn_inv4_a 0 {vdd}
xpn_inv4 pn_inv4_a pn_inv4_vbp pn_inv4_y0 pn_inv4_y1 pn_inv4_y2 pn_inv4_y3 vdd 0 pn_inv4
vpn_inv4_y0 pn_inv4_y0_load pn_inv4_y0 0
xpn_inv4_y0_load pn_inv4_y0_load pn_inv4_vbp pn_inv4_y0_load_y vddf 0 pn_inv1
vpn_inv4_y1 pn_inv4_y1_load pn_inv4_y1 0
xpn_inv4_y1_load pn_inv4_y1_load pn_inv4_vbp pn_inv4_y1_load_y vddf 0 pn_inv1
vpn_inv4_y2 pn_inv4_y2_load pn_inv4_y2 0
xpn_inv4_y2_load pn_inv4_y2_load pn_inv4_vbp pn_inv4_y2_load_y vddf 0 pn_inv1
vpn_inv4_y3 pn_inv4_y3_load pn_inv4_y3 0
xpn_inv4_y3_load pn_inv4_y3_load pn_inv4_vbp pn_inv4_y3_load_y vddf 0 pn_inv1

* pn_inv4 load stage threshold, its output on the reference injector
xpn_inv4_vm vm_in pn_inv4_vbp pn_inv4_vm_out vddf 0 pn_inv1
xpn_inv4_vm_ref pn_inv4_vm_out pn_inv4_vbp vddf vddf sg13_lv_pmos w=1.0u l=0.25u

* nn_buf, A high, every output on a pn_inv1 input
xnn_buf_bias nn_buf_vbp nn_buf_vbn vddf 0 inj_bias
vnn_buf_a nn_buf_a 0 {vdd}
xnn_buf nn_buf_a nn_buf_vbn nn_buf_y0 nn_buf_y1 vdd 0 nn_buf
vnn_buf_y0 nn_buf_y0_load nn_buf_y0 0
xnn_buf_y0_load nn_buf_y0_load nn_buf_vbp nn_buf_y0_load_y vddf 0 pn_inv1
vnn_buf_y1 nn_buf_y1_load nn_buf_y1 0
xnn_buf_y1_load nn_buf_y1_load nn_buf_vbp nn_buf_y1_load_y vddf 0 pn_inv1

* nn_buf load stage threshold, its output on the reference injector
xnn_buf_vm vm_in nn_buf_vbp nn_buf_vm_out vddf 0 pn_inv1
xnn_buf_vm_ref nn_buf_vm_out nn_buf_vbp vddf vddf sg13_lv_pmos w=1.0u l=0.25u

* pn_aoi22, A high, B high, C low, D low, every output on a pn_inv1 input
xpn_aoi22_bias pn_aoi22_vbp pn_aoi22_vbn vddf 0 inj_bias
vpn_aoi22_a pn_aoi22_a 0 {vdd}
vpn_aoi22_b pn_aoi22_b 0 {vdd}
vpn_aoi22_c pn_aoi22_c 0 0
vpn_aoi22_d pn_aoi22_d 0 0
xpn_aoi22 pn_aoi22_a pn_aoi22_b pn_aoi22_c pn_aoi22_d pn_aoi22_vbp pn_aoi22_y vdd 0 pn_aoi22
vpn_aoi22_y pn_aoi22_y_load pn_aoi22_y 0
xpn_aoi22_y_load pn_aoi22_y_load pn_aoi22_vbp pn_aoi22_y_load_y vddf 0 pn_inv1

* pn_aoi22 load stage threshold, its output on the reference injector
xpn_aoi22_vm vm_in pn_aoi22_vbp pn_aoi22_vm_out vddf 0 pn_inv1
xpn_aoi22_vm_ref pn_aoi22_vm_out pn_aoi22_vbp vddf vddf sg13_lv_pmos w=1.0u l=0.25u

* np_oai22, A low, B low, C high, D high, every output on an nn_buf input
xnp_oai22_bias np_oai22_vbp np_oai22_vbn vddf 0 inj_bias
vnp_oai22_a np_oai22_a 0 0
vnp_oai22_b np_oai22_b 0 0
vnp_oai22_c np_oai22_c 0 {vdd}
vnp_oai22_d np_oai22_d 0 {vdd}
xnp_oai22 np_oai22_a np_oai22_b np_oai22_c np_oai22_d np_oai22_vbn np_oai22_y vdd 0 np_oai22
vnp_oai22_y np_oai22_y np_oai22_y_load 0
xnp_oai22_y_load np_oai22_y_load np_oai22_vbn np_oai22_y_load_y0 np_oai22_y_load_y1 vddf 0 nn_buf

* np_oai22 load stage threshold, its output on the reference injector
xnp_oai22_vm vm_in np_oai22_vbn np_oai22_vm_out np_oai22_vm_y1 vddf 0 nn_buf
xnp_oai22_vm_ref np_oai22_vm_out np_oai22_vbp vddf vddf sg13_lv_pmos w=1.0u l=0.25u

.control
set num_threads=1

op
let supply = v(vdd)
set supply = "$&supply"

* pn_inv1 levels
let pn_inv1_y_mv = v(pn_inv1_y) * 1000
echo "pn_inv1 output levels in mV: Y $&pn_inv1_y_mv"
let pn_inv1_vl_mv = pn_inv1_y_mv
let pn_inv1_rail_gap_pct = pn_inv1_vl_mv / supply / 10
let pn_inv1_ion_ua = (i(vpn_inv1_y)) * 1e6
echo "pn_inv1_vl_mv = $&pn_inv1_vl_mv"
echo "pn_inv1_rail_gap_pct = $&pn_inv1_rail_gap_pct"
echo "pn_inv1_ion_ua = $&pn_inv1_ion_ua"
set pn_inv1_vl_mv = "$&pn_inv1_vl_mv"

* pn_inv4 levels
let pn_inv4_y0_mv = v(pn_inv4_y0) * 1000
let pn_inv4_y1_mv = v(pn_inv4_y1) * 1000
let pn_inv4_y2_mv = v(pn_inv4_y2) * 1000
let pn_inv4_y3_mv = v(pn_inv4_y3) * 1000
echo "pn_inv4 output levels in mV: Y0 $&pn_inv4_y0_mv Y1 $&pn_inv4_y1_mv Y2 $&pn_inv4_y2_mv Y3 $&pn_inv4_y3_mv"
let pn_inv4_vl_mv = pn_inv4_y0_mv
if pn_inv4_y1_mv > pn_inv4_vl_mv
  let pn_inv4_vl_mv = pn_inv4_y1_mv
end
if pn_inv4_y2_mv > pn_inv4_vl_mv
  let pn_inv4_vl_mv = pn_inv4_y2_mv
end
if pn_inv4_y3_mv > pn_inv4_vl_mv
  let pn_inv4_vl_mv = pn_inv4_y3_mv
end
let pn_inv4_rail_gap_pct = pn_inv4_vl_mv / supply / 10
let pn_inv4_ion_ua = (i(vpn_inv4_y0) + i(vpn_inv4_y1) + i(vpn_inv4_y2) + i(vpn_inv4_y3)) * 1e6
echo "pn_inv4_vl_mv = $&pn_inv4_vl_mv"
echo "pn_inv4_rail_gap_pct = $&pn_inv4_rail_gap_pct"
echo "pn_inv4_ion_ua = $&pn_inv4_ion_ua"
set pn_inv4_vl_mv = "$&pn_inv4_vl_mv"

* nn_buf levels
let nn_buf_y0_mv = v(nn_buf_y0) * 1000
let nn_buf_y1_mv = v(nn_buf_y1) * 1000
echo "nn_buf output levels in mV: Y0 $&nn_buf_y0_mv Y1 $&nn_buf_y1_mv"
let nn_buf_vl_mv = nn_buf_y0_mv
if nn_buf_y1_mv > nn_buf_vl_mv
  let nn_buf_vl_mv = nn_buf_y1_mv
end
let nn_buf_rail_gap_pct = nn_buf_vl_mv / supply / 10
let nn_buf_ion_ua = (i(vnn_buf_y0) + i(vnn_buf_y1)) * 1e6
echo "nn_buf_vl_mv = $&nn_buf_vl_mv"
echo "nn_buf_rail_gap_pct = $&nn_buf_rail_gap_pct"
echo "nn_buf_ion_ua = $&nn_buf_ion_ua"
set nn_buf_vl_mv = "$&nn_buf_vl_mv"

* pn_aoi22 levels
let pn_aoi22_y_mv = v(pn_aoi22_y) * 1000
echo "pn_aoi22 output levels in mV: Y $&pn_aoi22_y_mv"
let pn_aoi22_vl_mv = pn_aoi22_y_mv
let pn_aoi22_rail_gap_pct = pn_aoi22_vl_mv / supply / 10
let pn_aoi22_ion_ua = (i(vpn_aoi22_y)) * 1e6
echo "pn_aoi22_vl_mv = $&pn_aoi22_vl_mv"
echo "pn_aoi22_rail_gap_pct = $&pn_aoi22_rail_gap_pct"
echo "pn_aoi22_ion_ua = $&pn_aoi22_ion_ua"
set pn_aoi22_vl_mv = "$&pn_aoi22_vl_mv"

* np_oai22 levels
let np_oai22_y_mv = v(np_oai22_y) * 1000
echo "np_oai22 output levels in mV: Y $&np_oai22_y_mv"
let np_oai22_vh_mv = np_oai22_y_mv
let np_oai22_rail_gap_pct = (supply * 1000 - np_oai22_vh_mv) / supply / 10
let np_oai22_ion_ua = (i(vnp_oai22_y)) * 1e6
echo "np_oai22_vh_mv = $&np_oai22_vh_mv"
echo "np_oai22_rail_gap_pct = $&np_oai22_rail_gap_pct"
echo "np_oai22_ion_ua = $&np_oai22_ion_ua"
set np_oai22_vh_mv = "$&np_oai22_vh_mv"

* load stage thresholds
dc vsweep 0 $supply 1m
let last = length(v(vm_in)) - 1

* pn_inv1 load stage threshold
if vecmin(v(pn_inv1_vm_out)) ge $supply / 2
  echo "error: the pn_inv1 load stage never pulls its output below half the supply"
  quit 1
end
let pn_inv1_vm_gap = v(pn_inv1_vm_out) - v(vm_in)
if pn_inv1_vm_gap[0] le 0 | pn_inv1_vm_gap[last] ge 0
  echo "error: the transfer curve of the pn_inv1 load stage does not cross V_out = V_in"
  quit 1
end
meas dc pn_inv1_vm_v when v(pn_inv1_vm_out)=v(vm_in) cross=1
let pn_inv1_vm_mv = pn_inv1_vm_v * 1000
let pn_inv1_margin_mv = pn_inv1_vm_mv - $pn_inv1_vl_mv
echo "pn_inv1_vm_mv = $&pn_inv1_vm_mv"
echo "pn_inv1_margin_mv = $&pn_inv1_margin_mv"

* pn_inv4 load stage threshold
if vecmin(v(pn_inv4_vm_out)) ge $supply / 2
  echo "error: the pn_inv4 load stage never pulls its output below half the supply"
  quit 1
end
let pn_inv4_vm_gap = v(pn_inv4_vm_out) - v(vm_in)
if pn_inv4_vm_gap[0] le 0 | pn_inv4_vm_gap[last] ge 0
  echo "error: the transfer curve of the pn_inv4 load stage does not cross V_out = V_in"
  quit 1
end
meas dc pn_inv4_vm_v when v(pn_inv4_vm_out)=v(vm_in) cross=1
let pn_inv4_vm_mv = pn_inv4_vm_v * 1000
let pn_inv4_margin_mv = pn_inv4_vm_mv - $pn_inv4_vl_mv
echo "pn_inv4_vm_mv = $&pn_inv4_vm_mv"
echo "pn_inv4_margin_mv = $&pn_inv4_margin_mv"

* nn_buf load stage threshold
if vecmin(v(nn_buf_vm_out)) ge $supply / 2
  echo "error: the nn_buf load stage never pulls its output below half the supply"
  quit 1
end
let nn_buf_vm_gap = v(nn_buf_vm_out) - v(vm_in)
if nn_buf_vm_gap[0] le 0 | nn_buf_vm_gap[last] ge 0
  echo "error: the transfer curve of the nn_buf load stage does not cross V_out = V_in"
  quit 1
end
meas dc nn_buf_vm_v when v(nn_buf_vm_out)=v(vm_in) cross=1
let nn_buf_vm_mv = nn_buf_vm_v * 1000
let nn_buf_margin_mv = nn_buf_vm_mv - $nn_buf_vl_mv
echo "nn_buf_vm_mv = $&nn_buf_vm_mv"
echo "nn_buf_margin_mv = $&nn_buf_margin_mv"

* pn_aoi22 load stage threshold
if vecmin(v(pn_aoi22_vm_out)) ge $supply / 2
  echo "error: the pn_aoi22 load stage never pulls its output below half the supply"
  quit 1
end
let pn_aoi22_vm_gap = v(pn_aoi22_vm_out) - v(vm_in)
if pn_aoi22_vm_gap[0] le 0 | pn_aoi22_vm_gap[last] ge 0
  echo "error: the transfer curve of the pn_aoi22 load stage does not cross V_out = V_in"
  quit 1
end
meas dc pn_aoi22_vm_v when v(pn_aoi22_vm_out)=v(vm_in) cross=1
let pn_aoi22_vm_mv = pn_aoi22_vm_v * 1000
let pn_aoi22_margin_mv = pn_aoi22_vm_mv - $pn_aoi22_vl_mv
echo "pn_aoi22_vm_mv = $&pn_aoi22_vm_mv"
echo "pn_aoi22_margin_mv = $&pn_aoi22_margin_mv"

* np_oai22 load stage threshold
if vecmin(v(np_oai22_vm_out)) ge $supply / 2
  echo "error: the np_oai22 load stage never pulls its output below half the supply"
  quit 1
end
let np_oai22_vm_gap = v(np_oai22_vm_out) - v(vm_in)
if np_oai22_vm_gap[0] le 0 | np_oai22_vm_gap[last] ge 0
  echo "error: the transfer curve of the np_oai22 load stage does not cross V_out = V_in"
  quit 1
end
meas dc np_oai22_vm_v when v(np_oai22_vm_out)=v(vm_in) cross=1
let np_oai22_vm_mv = np_oai22_vm_v * 1000
let np_oai22_margin_mv = $np_oai22_vh_mv - np_oai22_vm_mv
echo "np_oai22_vm_mv = $&np_oai22_vm_mv"
echo "np_oai22_margin_mv = $&np_oai22_margin_mv"
.endc
.end
