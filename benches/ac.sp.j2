lna24 ac bench
* ---------------------------------------------------------------------------
* ac.sp.j2: voltage gain and input impedance at fcenter
* ---------------------------------------------------------------------------
{%- from "figure.j2" import figure %}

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
