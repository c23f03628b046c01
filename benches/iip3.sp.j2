lna24 iip3 bench
* ---------------------------------------------------------------------------
* iip3.sp.j2: two-tone input IP3 at fcenter
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Tones and window
* ---------------------------------------------------------------------------
* pin_dbm is the available power of each tone from Rsource, so each EMF
* amplitude is sqrt(8 Rsource P).
.param pin_dbm       = {{ iip3.powers_dbm[0] }}
.param offset        = {{ iip3.offset_hz }}
.param f_lower       = {fcenter - offset/2}
.param f_upper       = {fcenter + offset/2}
.param emf           = {sqrt(8*rsource*1e-3*pow(10, pin_dbm/10))}
.param t_step        = {{ iip3.step_s }}
.param t_settle      = {{ iip3.settle_s }}
.param t_window      = {{ iip3.window_s }}
.param lower_periods = {f_lower*t_window}
.param upper_periods = {f_upper*t_window}

* ---------------------------------------------------------------------------
* Supply, sources and load
* ---------------------------------------------------------------------------
Vdd      vdd     0       {vdd}
Vlower   source  upper   dc 0  sin(0 {emf} {f_lower})
Vupper   upper   0       dc 0  sin(0 {emf} {f_upper})
Rsource  source  rf_in   {rsource}
Cload    rf_out  0       {cload}
Xdut     rf_in   rf_out  vdd  vdd  0  lna24

* The IM3 products at the output come down to 0.25 uV at ss, below the
* default vntol. At the default reltol the Newton error reads as IM3 and
* moves IIP3 by 1.1 dB at tt, while 1e-6 reads within 0.003 dB of 1e-5.
* trtol of 1e3 keeps the truncation error control from cutting the step,
* since a step that varies mixes the tones into false IM3. At -40 dBm the
* control cut steps at every corner.
.options itl1=200 reltol=1e-5 vntol=1e-9 abstol=1e-15 trtol=1e3

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* The step is 41 a period of fcenter. Against a step of 5 ps it reads the
* lower side's IIP3 within 0.04 dB at each corner and the upper side's
* within 0.15 dB, the most at ss, where the IM3 is weakest. A shorter step
* needs a tighter reltol too: at 2.5 ps and 1e-5 the IM3 slopes at ss fall
* to 2.93. A failed Newton step is still cut, so the deck counts the points
* that the simulator kept in the window, and the measure fails a run with
* more.
* $& prints six digits, so each tone's distance from whole periods is passed
* on apart.
.csparam lower_periods  = {lower_periods}
.csparam upper_periods  = {upper_periods}
.csparam lower_fraction = {lower_periods - floor(lower_periods + 0.5)}
.csparam upper_fraction = {upper_periods - floor(upper_periods + 0.5)}
.csparam rsource        = {rsource}
.csparam emf            = {emf}
.tran {t_step} {t_settle + t_window} {t_settle} {t_step}

.control
set num_threads=1
{%- for power in iip3.powers_dbm %}

* {{ power }} dBm a tone
{%- if not loop.first %}
alterparam pin_dbm = {{ power }}
reset
{%- endif %}
run
let points = length(time)
echo "$&lower_periods $&upper_periods $&lower_fraction $&upper_fraction $&rsource $&emf $&points" > iip3_source_{{ loop.index }}.txt
linearize v(rf_out)
wrdata iip3_wave_{{ loop.index }}.txt v(rf_out)
{%- endfor %}
.endc

.end
