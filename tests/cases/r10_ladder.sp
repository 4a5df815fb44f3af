* ------------------------------------------------------------------------------
* r10_ladder.sp: buf_8 driving 8 mm of met2 at ss
* ------------------------------------------------------------------------------
.lib "%MODEL_LIBRARY%" ss
.temp -40
.param vdd=1.44

* ------------------------------------------------------------------------------
* Met2 rules
* ------------------------------------------------------------------------------
* sheet_resistance       sky130A/libs.tech/magic/sky130A.tech line 4991, in
*                        the nominal resist block: resist (allm2)/metal2 125,
*                        in milliohm per square
* area_capacitance       sky130A/libs.tech/magic/sky130A.tech line 5214, in
*                        the nominal caps: defaultareacap allm2 metal2 17.5,
*                        in aF/um^2 to substrate
* perimeter_capacitance  sky130A/libs.tech/magic/sky130A.tech line 5215, in
*                        the nominal caps: defaultperimeter allm2 metal2 37.76,
*                        in aF/um to substrate
* width                  sky130A/libs.ref/sky130_fd_sc_hd/techlef/
*                        sky130_fd_sc_hd__nom.tlef line 151, LAYER met2:
*                        WIDTH 0.14, the minimum width in um

* In ohm per square, F/um^2, F/um and um
.param sheet_resistance      = 0.125
.param area_capacitance      = 17.5e-18
.param perimeter_capacitance = 37.76e-18
.param width                 = 0.14
.param length                = 100

* The ends of a section touch its neighbours, so only the two sides count as
* perimeter.
.param section_resistance  = {sheet_resistance * length / width}
.param section_capacitance = {area_capacitance * length * width + perimeter_capacitance * 2 * length}

.subckt section in out
r1 in  out {section_resistance}
c1 in  0   {section_capacitance / 2}
c2 out 0   {section_capacitance / 2}
.ends

* ------------------------------------------------------------------------------
* Cell under test
* ------------------------------------------------------------------------------
%NETLIST%

vsupply vpwr 0 {vdd}
vin a 0 pwl(0 0 %RISE_START% 0 %RISE_END% {vdd} %FALL_START% {vdd} %FALL_END% 0)
xdriver a 0 0 vpwr vpwr w0 sky130_fd_sc_hd__buf_8

* ------------------------------------------------------------------------------
* Wire: 80 pi sections of 100 um
* ------------------------------------------------------------------------------
xsection1  w0  w1  section
xsection2  w1  w2  section
xsection3  w2  w3  section
xsection4  w3  w4  section
xsection5  w4  w5  section
xsection6  w5  w6  section
xsection7  w6  w7  section
xsection8  w7  w8  section
xsection9  w8  w9  section
xsection10 w9  w10 section
xsection11 w10 w11 section
xsection12 w11 w12 section
xsection13 w12 w13 section
xsection14 w13 w14 section
xsection15 w14 w15 section
xsection16 w15 w16 section
xsection17 w16 w17 section
xsection18 w17 w18 section
xsection19 w18 w19 section
xsection20 w19 w20 section
xsection21 w20 w21 section
xsection22 w21 w22 section
xsection23 w22 w23 section
xsection24 w23 w24 section
xsection25 w24 w25 section
xsection26 w25 w26 section
xsection27 w26 w27 section
xsection28 w27 w28 section
xsection29 w28 w29 section
xsection30 w29 w30 section
xsection31 w30 w31 section
xsection32 w31 w32 section
xsection33 w32 w33 section
xsection34 w33 w34 section
xsection35 w34 w35 section
xsection36 w35 w36 section
xsection37 w36 w37 section
xsection38 w37 w38 section
xsection39 w38 w39 section
xsection40 w39 w40 section
xsection41 w40 w41 section
xsection42 w41 w42 section
xsection43 w42 w43 section
xsection44 w43 w44 section
xsection45 w44 w45 section
xsection46 w45 w46 section
xsection47 w46 w47 section
xsection48 w47 w48 section
xsection49 w48 w49 section
xsection50 w49 w50 section
xsection51 w50 w51 section
xsection52 w51 w52 section
xsection53 w52 w53 section
xsection54 w53 w54 section
xsection55 w54 w55 section
xsection56 w55 w56 section
xsection57 w56 w57 section
xsection58 w57 w58 section
xsection59 w58 w59 section
xsection60 w59 w60 section
xsection61 w60 w61 section
xsection62 w61 w62 section
xsection63 w62 w63 section
xsection64 w63 w64 section
xsection65 w64 w65 section
xsection66 w65 w66 section
xsection67 w66 w67 section
xsection68 w67 w68 section
xsection69 w68 w69 section
xsection70 w69 w70 section
xsection71 w70 w71 section
xsection72 w71 w72 section
xsection73 w72 w73 section
xsection74 w73 w74 section
xsection75 w74 w75 section
xsection76 w75 w76 section
xsection77 w76 w77 section
xsection78 w77 w78 section
xsection79 w78 w79 section
xsection80 w79 w80 section

.tran 1p 70n 0 %MAX_STEP%

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
.measure tran delay_rise trig v(a) val=0.72 rise=1 targ v(w80) val=0.72 rise=1
.measure tran delay_fall trig v(a) val=0.72 fall=1 targ v(w80) val=0.72 fall=1

.end
