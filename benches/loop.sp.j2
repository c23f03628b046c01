lna24 loop bench
* ---------------------------------------------------------------------------
* loop.sp.j2: stability of the stack-current loop, schematic only
* ---------------------------------------------------------------------------
{%- from "figure.j2" import figure %}
{%- from "margin.j2" import loop_margin %}

* ---------------------------------------------------------------------------
* Block with the loop broken at the sense input
* ---------------------------------------------------------------------------
* The core and the bias cell are placed apart, so this bench needs the
* schematic. The break sits at the gate of MA2, which draws no current, so
* the series source sees the loop's own impedances on both sides.
Vdd      vdd     0       {vdd}
Rsource  rf_in   0       {rsource}
Cload    rf_out  0       {cload}
Xcore    rf_in   rf_out  vbn  g  sense_core  vdd  0  lna24_core
Xbias    vdd     vbn     g    sense_amp   vdd  0  lna24_bias
Vbreak   sense_amp  sense_core  DC 0 AC 1

.options itl1=200

* ---------------------------------------------------------------------------
* Loop gain
* ---------------------------------------------------------------------------
.control
set num_threads=1
{{ loop_margin("sense_amp", "sense_core", "1e3", "1e10", 40) }}
{{ figure("pm_deg") }}
{{ figure("fu_mhz") }}
{{ figure("t0_db") }}
.endc

.end
