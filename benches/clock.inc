* datasheet clock
* period and high time at each Va; every bench that clocks the macro takes them from here
.param per={vdd < 0.75 ? 24n : (vdd < 1.0 ? 14n : 6n)}
.param thigh={vdd < 0.75 ? 14n : (vdd < 1.0 ? 7n : 2.6n)}
