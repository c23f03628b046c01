lna24 noise bench
* ---------------------------------------------------------------------------
* noise.sp.j2: noise figure at fcenter from a 290 K source
* ---------------------------------------------------------------------------
{%- from "figure.j2" import figure %}

* ---------------------------------------------------------------------------
* Supply, source and load
* ---------------------------------------------------------------------------
* The noise figure is defined for a source at 290 K, but the deck runs at the
* corner temperature. The source resistor is therefore noiseless, and its
* 290 K noise is added by hand below.
Vdd      vdd     0       {vdd}
Vsource  source  0       dc 0  ac 1
Rsource  source  rf_in   {rsource}  noisy=0
Cload    rf_out  0       {cload}
Xdut     rf_in   rf_out  vdd  vdd  0  lna24

.options itl1=200

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.csparam rsource = {rsource}
.noise v(rf_out) Vsource lin 1 {fcenter} {fcenter}

.control
set num_threads=1
run

* ngspice refers inoise_spectrum to the EMF of Vsource, so the ratio of the
* two spectra is the gain from the source EMF to rf_out. It floors the
* squared gain at 1e-20, where a block without gain would read a finite
* noise figure near 200 dB, so such a run fails instead.
let gain_sq = (onoise_spectrum/inoise_spectrum)^2
if gain_sq < 1e-18
  echo "no gain from the source to rf_out"
  quit 1
end
let factor  = 1 + onoise_spectrum^2/(4*boltz*290*rsource*gain_sq)
let nf_db   = 10*log10(factor)
{{ figure("nf_db") }}
.endc

.end
