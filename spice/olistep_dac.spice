.subckt olistep_dac OUTP OUTN D0 D1 D2 D3 D4 D5 D6 D7 CLK RST_N PD IREF VDDA VDDD VSS
xdecoder CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7 THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 BIN0 BIN1 BIN2 BIN3 VDDD VSS olistep_decoder

* DECODER TO RETIMER LINES (wire estimate)
cline0 THERM0 VSS 15f
cline1 THERM1 VSS 15f
cline2 THERM2 VSS 15f
cline3 THERM3 VSS 15f
cline4 THERM4 VSS 15f
cline5 THERM5 VSS 15f
cline6 THERM6 VSS 15f
cline7 THERM7 VSS 15f
cline8 THERM8 VSS 15f
cline9 THERM9 VSS 15f
cline10 THERM10 VSS 15f
cline11 THERM11 VSS 15f
cline12 THERM12 VSS 15f
cline13 THERM13 VSS 15f
cline14 THERM14 VSS 15f
cline15 BIN0 VSS 15f
cline16 BIN1 VSS 15f
cline17 BIN2 VSS 15f
cline18 BIN3 VSS 15f

xcore OUTP OUTN THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 BIN0 BIN1 BIN2 BIN3 CLK PD IREF VDDA VSS olistep_core
.ends olistep_dac
