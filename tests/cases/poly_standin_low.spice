* Stand-in for poly_resistor at 0.69 times the drawn 8532.43 ohm, an ideal resistor for the bench's test only.
* Typed out by make_primitive_standins.py beside it.
.subckt poly_resistor vo vout vss
rstandin vo vout 5887.38
.ends poly_resistor
