* ============================================================================
* reference.spice        Verilog-A model of the reference, loaded, static
* ============================================================================
* The same load, pins and probe as whole.spice around the compiled model,
* whose .model card comes from the fitted parameter file.

.param code=0

vsupply  vsrc  0  dc {vdd}
rsupply  vsrc  vdd  10

xpins  trim0 trim1 trim2 trim3 trim4  suivet_trim_pins code={code}

nref  vdd 0 trim0 trim1 trim2 trim3 trim4 vref  suivet_fit

xload  vref pconn pdis 0  suivet_load
vdis   pdis   0  dc 0
vconn  pconn  0  dc {vdd}

iprobe  0  vref  dc 0  ac 1

.options sparse reltol=1e-5
