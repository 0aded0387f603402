* ============================================================================
* whole.spice            Whole reference on transistors, loaded, static
* ============================================================================
* The static testbench with an AC probe current on vref, so one loaded
* circuit gives VREF, the output impedance and the output noise.

.param code=0

.include ../static.spice

iprobe  0  vref  dc 0  ac 1

* KLU breaks .noise, so the sparse solver is forced
.options sparse reltol=1e-5
