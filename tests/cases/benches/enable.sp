lna24 enable transient
* ---------------------------------------------------------------------------
* enable.sp: supply current and output bias after the enable edge
* The block is off before the edge, so the peak and the least output level
* of the whole run are those after it.
* ---------------------------------------------------------------------------
Vdd      vdd     0       {vdd}
Ven      en      0       PULSE(0 {vdd} 100n 1n 1n 10u 20u)
Rsource  rf_in   0       {rsource}
Cload    rf_out  0       {cload}
Xdut     rf_in   rf_out  en  vdd  0  lna24

.options itl1=200

.control
set num_threads=1
tran 2n 2.1u
let idd_ua      = -1e6*i(Vdd)
let v_out       = v(rf_out)
let i_final_ua  = idd_ua[length(idd_ua)-1]
let i_peak_ua   = vecmax(idd_ua)
let v_out_least = vecmin(v_out)
echo "i_final_ua = $&i_final_ua"
echo "i_peak_ua = $&i_peak_ua"
echo "v_out_least = $&v_out_least"
.endc

.end
