lna24 devices at the output node
* ---------------------------------------------------------------------------
* rf_out_node.sp: kit capacitances and resistances at the operating point
* ---------------------------------------------------------------------------
* The op runs from the control block and not from an .op card, because with
* the card ngspice runs it twice.
Vdd      vdd     0       {vdd}
Vsource  source  0       dc 0  ac 1
Rsource  source  rf_in   {rsource}
Cload    rf_out  0       {cload}
Xdut     rf_in   rf_out  vdd  vdd  0  lna24

.options itl1=200

.control
set num_threads=1
op

* Q1 is VBIC in the kit. Base-collector charge sits in cbc, cbcx, cbep (the
* base-emitter junction of the parasitic pnp) and the fixed overlap cbco of
* the model card, and cbcp is collector to substrate.
let q1_cbc_ff   = 1e15*@q.xdut.xcore.xq1.qnpn13g2[cbc]
let q1_cbcx_ff  = 1e15*@q.xdut.xcore.xq1.qnpn13g2[cbcx]
let q1_cbep_ff  = 1e15*@q.xdut.xcore.xq1.qnpn13g2[cbep]
let q1_cbco_ff  = 1e15*@xdut.xcore.xq1:npn13g2_nx_vbic[cbco]
let q1_cbcp_ff  = 1e15*@q.xdut.xcore.xq1.qnpn13g2[cbcp]

* M1, PSP in the kit. Its cdd is the intrinsic part only, so the gate
* overlap and the drain junction come on top.
let m1_cdd_ff   = 1e15*@n.xdut.xcore.xm1.nsg13_lv_pmos[cdd]
let m1_cgdol_ff = 1e15*@n.xdut.xcore.xm1.nsg13_lv_pmos[cgdol]
let m1_cjd_ff   = 1e15*@n.xdut.xcore.xm1.nsg13_lv_pmos[cjd]

* end capacitance of RFB at rf_out, from the model's ca per um2 and cp per
* um, because r3_cmc reports no capacitance
let rfb_end_ff  = 1e15*(@xdut.xcore.xrfb:res_rppd[ca]*1e12*@n.xdut.xcore.xrfb.nr1[a1] + @xdut.xcore.xrfb:res_rppd[cp]*1e6*@n.xdut.xcore.xrfb.nr1[p1])

* r_dc and not r_ac, because r_ac leaves out the contact resistance
let r_rdq_ohm   = @n.xdut.xcore.xrdq.nr1[r_dc]
let r_rb_ohm    = @n.xdut.xcore.xrb.nr1[r_dc]
let r_rsp_ohm   = @n.xdut.xcore.xrsp1.nr1[r_dc] + @n.xdut.xcore.xrsp2.nr1[r_dc]

* base divider
let c_cb_ff     = 1e15*@c.xdut.xcore.xcb.c1[capacitance]
let c_cbg_ff    = 1e15*@c.xdut.xcore.xcbg.c1[capacitance]

echo "q1_cbc_ff = $&q1_cbc_ff"
echo "q1_cbcx_ff = $&q1_cbcx_ff"
echo "q1_cbep_ff = $&q1_cbep_ff"
echo "q1_cbco_ff = $&q1_cbco_ff"
echo "q1_cbcp_ff = $&q1_cbcp_ff"
echo "m1_cdd_ff = $&m1_cdd_ff"
echo "m1_cgdol_ff = $&m1_cgdol_ff"
echo "m1_cjd_ff = $&m1_cjd_ff"
echo "rfb_end_ff = $&rfb_end_ff"
echo "r_rdq_ohm = $&r_rdq_ohm"
echo "r_rb_ohm = $&r_rb_ohm"
echo "r_rsp_ohm = $&r_rsp_ohm"
echo "c_cb_ff = $&c_cb_ff"
echo "c_cbg_ff = $&c_cbg_ff"
.endc

.end
