lna24 sp bench
* ---------------------------------------------------------------------------
* sp.sp.j2: stability and input match with 50 ohm ports
* ---------------------------------------------------------------------------
{%- from "figure.j2" import figure %}

* ---------------------------------------------------------------------------
* Supply, ports and load
* ---------------------------------------------------------------------------
* A port is a 0 V source behind z0 at DC too, so port 2 reaches rf_out through
* Ccouple and leaves its bias alone. Ccouple (16 mohm at 1 GHz) and Cload are
* both inside the two-port.
Vdd      vdd     0       {vdd}
Vport1   rf_in   0       dc 0  ac 1  portnum 1  z0 {rsource}
Vport2   port2   0       dc 0  ac 0  portnum 2  z0 {rsource}
Ccouple  rf_out  port2   10n
Cload    rf_out  0       {cload}
Xdut     rf_in   rf_out  vdd  vdd  0  lna24

.options itl1=200

* ---------------------------------------------------------------------------
* Analyses
* ---------------------------------------------------------------------------
* 1801 points make 5 MHz steps from 1 to 10 GHz, so the one sweep also holds
* both band edges.
.csparam fband_low  = {fband_low}
.csparam fband_high = {fband_high}
.sp lin 1801 {fstab_low} {fstab_high}

.control
set num_threads=1
* bias under the ports
op
let v_rf_out_op = v(rf_out)
{{ figure("v_rf_out_op") }}

run
let frequency_hz = real(frequency)

* stability over the whole sweep
let delta     = S_1_1*S_2_2 - S_1_2*S_2_1
let rollett   = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
let k_min     = vecmin(rollett)
let delta_max = vecmax(mag(delta))
{{ figure("k_min") }}
{{ figure("delta_max") }}

* input reflection with port 2 open, over the band
* Points outside the band are set to -1000 dB before the pick, and the band
* edges are widened by 1e-9 so that rounding can't drop an edge point.
let gamma_in  = S_1_1 + S_1_2*S_2_1/(1 - S_2_2)
let in_band   = (frequency_hz ge fband_low*(1 - 1e-9)) and (frequency_hz le fband_high*(1 + 1e-9))
let band_size = mean(in_band)*length(in_band)
if band_size < 2
  echo "fewer than two points in the band"
  quit 1
end
let s11_db    = vecmax(db(gamma_in)*in_band - 1000*(1 - in_band))
{{ figure("s11_db") }}
.endc

.end
