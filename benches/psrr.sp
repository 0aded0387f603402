* Suivet supply rejection at 100 Hz, static circuit in the connect phase
* ============================================================================
* psrr.sp                Supply rejection, static circuit
* ============================================================================

.include ../cells/suivet.spice
.include load.spice

* supply at its final value with an AC stimulus, through source impedance;
* the ramp belongs to the power-up testbench, since .op would read its 0 V start
vsupply  vsrc  0  dc {vdd} ac 1
rsupply  vsrc  vdd  10

* code 16 through 1 kohm
rtrim0  trim0  0    1k
rtrim1  trim1  0    1k
rtrim2  trim2  0    1k
rtrim3  trim3  0    1k
rtrim4  trim4  vdd  1k

xdut  vdd 0 trim0 trim1 trim2 trim3 trim4 vref  suivet

* output load held in the connect phase, 6 pF on vref
xload  vref pconn pdis 0  suivet_load
vdis   pdis   0  dc 0
vconn  pconn  0  dc {vdd}

.control
op
let vref_op = v(vref)
let idd_op = -i(vsupply)*1e6
echo "operating point: vref $&vref_op V, supply current $&idd_op uA"
if vref_op > 0.5 & vref_op < 1.0 & idd_op > 2
  ac dec 10 10 1k
  meas ac gain_100hz find vdb(vref) at=100
  let psrr_db = -gain_100hz
  print psrr_db
else
  echo "operating point is not the live one: no figure"
end
.endc

.end
