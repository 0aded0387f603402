* ============================================================================
* trim_pins.spice        Trim code on the five pins, through 1 kohm
* ============================================================================
* The code is an instance parameter, so a testbench that passes code={code}
* steps it with alterparam and reset.

.subckt suivet_trim_pins trim0 trim1 trim2 trim3 trim4 code=16

* code check
* A code outside 0 to 31, or not an integer, makes this source NaN, and
* ngspice stops with the source's name in its message. A .if cannot do it
* here, since any .if in a deck leaves the kit's rescap parameters undefined.
itrim_code_must_be_an_integer_from_0_to_31  pin0  0
+ dc {sqrt((code >= 0 && code <= 31 && code == floor(code)) ? 0 : -1)}

vtrim0  pin0  0  dc {vdd*(floor(code/1)  - 2*floor(code/2))}
vtrim1  pin1  0  dc {vdd*(floor(code/2)  - 2*floor(code/4))}
vtrim2  pin2  0  dc {vdd*(floor(code/4)  - 2*floor(code/8))}
vtrim3  pin3  0  dc {vdd*(floor(code/8)  - 2*floor(code/16))}
vtrim4  pin4  0  dc {vdd*(floor(code/16) - 2*floor(code/32))}
rtrim0  pin0  trim0  1k
rtrim1  pin1  trim1  1k
rtrim2  pin2  trim2  1k
rtrim3  pin3  trim3  1k
rtrim4  pin4  trim4  1k
.ends suivet_trim_pins
