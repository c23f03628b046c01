lna24 ton bench
* ---------------------------------------------------------------------------
* ton.sp.j2: turn-on from the enable edge
* ---------------------------------------------------------------------------
{%- from "figure.j2" import figure %}

* ---------------------------------------------------------------------------
* Step, edge and tone
* ---------------------------------------------------------------------------
* With the fixed step t_step, the trapezoidal rule makes the circuit answer a
* tone of {{ ton.samples_per_period }} steps a period as it answers fcenter in the .ac analysis,
* so the envelope and the final gain agree to a few mdB at a coarse step.
.param t_step = {tan(3.141592653589793/{{ ton.samples_per_period }})/(3.141592653589793*fcenter)}
.param f_tone = {1/({{ ton.samples_per_period }}*t_step)}
.param t_edge = {{ '{' }}{{ ton.edge_periods * ton.samples_per_period }}*t_step{{ '}' }}
.param t_rise = {{ '{' }}{{ ton.rise_steps }}*t_step{{ '}' }}
.param t_stop = {{ '{' }}{{ ton.stop_periods * ton.samples_per_period }}*t_step{{ '}' }}

* ---------------------------------------------------------------------------
* Supply, source, load and enable
* ---------------------------------------------------------------------------
* The .op and .ac analyses take the dc values, with the block enabled; the
* transient starts from en low.
Vdd      vdd     0       {vdd}
Vsource  source  0       dc 0  ac 1  sin(0 {{ ton.tone_volts }} {f_tone})
Rsource  source  rf_in   {rsource}
Cload    rf_out  0       {cload}
Ven      en      0       dc {vdd}  pwl(0 0 {t_edge} 0 {t_edge + t_rise} {vdd})
Xdut     rf_in   rf_out  en  vdd  0  lna24

.options itl1=200

* ---------------------------------------------------------------------------
* Analyses
* ---------------------------------------------------------------------------
.csparam fc = {fcenter}
.tran {t_step} {t_stop} 0 {t_step}

.control
set num_threads=1
op
ac lin 1 $&fc $&fc
let final_gain_db = db(v(rf_out)/v(rf_in))
{{ figure("final_gain_db") }}

run
linearize v(rf_in) v(rf_out)
wrdata ton.txt v(rf_in) v(rf_out)
.endc

.end
