lna24 ac bench
* ---------------------------------------------------------------------------
* ac.sp.j2: voltage gain and input impedance at fcenter
* ---------------------------------------------------------------------------
* A figure that is missing or not finite ends the run with exit code 1,
* which voids it, so no nan or stale value can reach a limit.
{% macro figure(name) -%}
if ({{ name }} > -1e30) & ({{ name }} < 1e30)
  echo "{{ name }} = $&{{ name }}"
else
  echo "{{ name }} is missing or not finite"
  quit 1
end
{%- endmacro %}

* ---------------------------------------------------------------------------
* Supply, source and load
* ---------------------------------------------------------------------------
Vdd      vdd     0       {vdd}
Vsource  source  0       dc 0  ac 1
Rsource  source  rf_in   {rsource}
Cload    rf_out  0       {cload}
Xdut     rf_in   rf_out  vdd  vdd  0  lna24

.options itl1=200

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.ac lin 1 {fcenter} {fcenter}

.control
set num_threads=1
run

let gain    = v(rf_out)/v(rf_in)
let zin     = v(rf_in)/(-i(Vsource))
let gain_db = db(gain)
let zin_re  = real(zin)
let zin_im  = imag(zin)
{{ figure("gain_db") }}
{{ figure("zin_re") }}
{{ figure("zin_im") }}
.endc

.end
