* res_xhigh_po's temperature coefficient for the filter's own resistors
.param rtc=1

* ngspice ignores the body model's tc1 and tc2 (tnom 25 C), so every bench scales the lengths of
* R_S1, R_S2 and the C1 series resistor by them at its own temperature. tc1 is the kit's
* -1.47e-3 - 5e-7 rs at the nominal 2 kOhm per square; at the res corners rs moves it by 6%.
.control
let rtc = 1 - 2.47e-3*($temp - 25) + 2.7e-6*($temp - 25)^2
alterparam rtc = $&rtc
reset
.endc
