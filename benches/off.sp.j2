lna24 off bench
* ---------------------------------------------------------------------------
* off.sp.j2: supply current, disabled
* ---------------------------------------------------------------------------
{%- from "figure.j2" import figure %}

* ---------------------------------------------------------------------------
* Supply, source and load
* ---------------------------------------------------------------------------
Vdd      vdd     0       {vdd}
Ven      en      0       0
Rsource  rf_in   0       {rsource}
Cload    rf_out  0       {cload}
Xdut     rf_in   rf_out  en  vdd  0  lna24

.options itl1=200
.csparam en_low = {0.1*vdd}

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------
.control
set num_threads=1
op

let ioff_na  = -1e9*i(Vdd)
let v_rf_out = v(rf_out)
{{ figure("ioff_na") }}
{{ figure("v_rf_out") }}

* a low level of en that sits a tenth of vdd above vss
alter @Ven[dc] = $&en_low
op
let ioff_en_low_na = -1e9*i(Vdd)
{{ figure("ioff_en_low_na") }}
.endc

.end
