* BENCH TERMINATION AND PADS
rterm_p outp vdda 50
rterm_n outn vdda 50
cpad_p outp 0 0.5p
cpad_n outn 0 0.5p
