* two inputs and a tail, in the form Magic writes
.subckt cell INA INB TAIL GND
XQA SUM INA TAIL GND npn13g2 nx=1
Cw0 GND INA 1.5e-15
Cw1 INA INB 3e-16
Cw2 TAIL INA 2e-16
Cw3 INB GND 1.2f
Cw4 INB TAIL 0.4fF
Cw5 INA INA 9e-15
.ends cell
* a second subcircuit is not read
.subckt other INA GND
Cw0 INA GND 1e-12
.ends other
