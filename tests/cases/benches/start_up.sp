lna24 start-up branch while running
* ---------------------------------------------------------------------------
* start_up.sp: start-up and reference nodes, enabled
* ---------------------------------------------------------------------------
* The start-up device MS3 pulls the reference PMOS gate down for as long as
* st stays high, so st must fall near vss once the reference runs.
Vdd      vdd     0       {vdd}
Rsource  rf_in   0       {rsource}
Cload    rf_out  0       {cload}
Xdut     rf_in   rf_out  vdd  vdd  0  lna24

.options itl1=200

.control
set num_threads=1
op
let v_st    = v(xdut.xbias.st)
let v_ng    = v(xdut.xbias.ng)
let v_enb   = v(xdut.xbias.enb)
echo "v_st = $&v_st"
echo "v_ng = $&v_ng"
echo "v_enb = $&v_enb"
.endc

.end
