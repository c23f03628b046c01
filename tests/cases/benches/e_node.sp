lna24 resistance at the emitter node
* ---------------------------------------------------------------------------
* e_node.sp: admittance at node e with source and load connected
* ---------------------------------------------------------------------------
* The whole input current passes Cin into e, so the current of the 50 ohm
* source over v(e) is the admittance that the devices, the primary and the
* loss conductances present at e.
Vdd      vdd     0       {vdd}
Vsource  source  0       dc 0  ac 1
Rsource  source  rf_in   {rsource}
Cload    rf_out  0       {cload}
Xdut     rf_in   rf_out  vdd  vdd  0  lna24

.csparam rsource = {rsource}
.ac lin 1 {fcenter} {fcenter}

.control
set num_threads=1
run
let current    = (v(source) - v(rf_in))/rsource
let admittance = current/v(xdut.xcore.e)
let r_e_ohm    = 1/real(admittance)
let x_e_ohm    = -1/imag(admittance)
echo "r_e_ohm = $&r_e_ohm"
echo "x_e_ohm = $&x_e_ohm"
.endc

.end
