.subckt rtwo_segment ai bi ao bo vdd vss
.param side_l=1.5n                            ; one side of one section, 3 nH differential
.param side_r={2*3.14159265*2.4e9*side_l/line_q}   ; series loss giving Q = line_q at 2.4 GHz
.param half_c={0.20p*line_c}                  ; half of the 0.40 pF of line per tap, the rest of the tap's load is the core's
.param shunt_r=1g                             ; dielectric loss, negligible against the series R

* SIDE A
Cain ai vss {half_c}
Rgain ai vss {shunt_r}
Ra ai amid {side_r}
La amid ao {side_l}
Caout ao vss {half_c}
Rgaout ao vss {shunt_r}

* SIDE B
Cbin bi vss {half_c}
Rgbin bi vss {shunt_r}
Rb bi bmid {side_r}
Lb bmid bo {side_l}
Cbout bo vss {half_c}
Rgbout bo vss {shunt_r}
.ends rtwo_segment
