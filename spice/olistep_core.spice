.subckt olistep_core OUTP OUTN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 CLK PD IREF VDDA VSS
* CLOCK
xclock CLK PD CK VDDAGK VSS olistep_clkbuf

* RETIMERS
xretime0 T0 CK PD Q0 QB0 VDDAG VSS olistep_retimer
xretime1 T1 CK PD Q1 QB1 VDDAG VSS olistep_retimer
xretime2 T2 CK PD Q2 QB2 VDDAG VSS olistep_retimer
xretime3 T3 CK PD Q3 QB3 VDDAG VSS olistep_retimer
xretime4 T4 CK PD Q4 QB4 VDDAG VSS olistep_retimer
xretime5 T5 CK PD Q5 QB5 VDDAG VSS olistep_retimer
xretime6 T6 CK PD Q6 QB6 VDDAG VSS olistep_retimer
xretime7 T7 CK PD Q7 QB7 VDDAG VSS olistep_retimer
xretime8 T8 CK PD Q8 QB8 VDDAG VSS olistep_retimer
xretime9 T9 CK PD Q9 QB9 VDDAG VSS olistep_retimer
xretime10 T10 CK PD Q10 QB10 VDDAG VSS olistep_retimer
xretime11 T11 CK PD Q11 QB11 VDDAG VSS olistep_retimer
xretime12 T12 CK PD Q12 QB12 VDDAG VSS olistep_retimer
xretime13 T13 CK PD Q13 QB13 VDDAG VSS olistep_retimer
xretime14 T14 CK PD Q14 QB14 VDDAG VSS olistep_retimer
xretime15 T15 CK PD Q15 QB15 VDDAG VSS olistep_retimer
xretime16 T16 CK PD Q16 QB16 VDDAG VSS olistep_retimer
xretime17 T17 CK PD Q17 QB17 VDDAG VSS olistep_retimer
xretime18 T18 CK PD Q18 QB18 VDDAG VSS olistep_retimer

xsteer OUTP OUTN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15 QB16 QB17 QB18 IREF PD VDDAG VDDAGK VDDA VSS olistep_steer
.ends olistep_core
