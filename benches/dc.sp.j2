lna24 dc bench
* ---------------------------------------------------------------------------
* dc.sp.j2: supply current and output bias, enabled
* ---------------------------------------------------------------------------
{%- from "figure.j2" import figure %}

* ---------------------------------------------------------------------------
* Supply, source and load
* ---------------------------------------------------------------------------
* en is tied to vdd, so the current of the enable input counts as supply.
Vdd      vdd     0       {vdd}
Rsource  rf_in   0       {rsource}
Cload    rf_out  0       {cload}
Xdut     rf_in   rf_out  vdd  vdd  0  lna24

.options itl1=200

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------
.control
set num_threads=1
op

let idd_ua   = -1e6*i(Vdd)
let v_rf_out = v(rf_out)
{{ figure("idd_ua") }}
{{ figure("v_rf_out") }}
.endc

.end
