.subckt olistep_source OUTP OUTN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 DB11 DB12 DB13 DB14 DB15 DB16 DB17 DB18 IREF PD VDDAG VDDAGK VDDA VSS
* BIAS
xbias IREF PD VBN VBC VDDA VSS olistep_bias

* SWITCH DRIVERS, thermometer 0 to 14 then BIN0 to BIN3
xdrive0 D0 DB0 PD SWP0 SWN0 VDDAG VSS olistep_swdrive
xdrive1 D1 DB1 PD SWP1 SWN1 VDDAG VSS olistep_swdrive
xdrive2 D2 DB2 PD SWP2 SWN2 VDDAG VSS olistep_swdrive
xdrive3 D3 DB3 PD SWP3 SWN3 VDDAG VSS olistep_swdrive
xdrive4 D4 DB4 PD SWP4 SWN4 VDDAG VSS olistep_swdrive
xdrive5 D5 DB5 PD SWP5 SWN5 VDDAG VSS olistep_swdrive
xdrive6 D6 DB6 PD SWP6 SWN6 VDDAG VSS olistep_swdrive
xdrive7 D7 DB7 PD SWP7 SWN7 VDDAG VSS olistep_swdrive
xdrive8 D8 DB8 PD SWP8 SWN8 VDDAG VSS olistep_swdrive
xdrive9 D9 DB9 PD SWP9 SWN9 VDDAG VSS olistep_swdrive
xdrive10 D10 DB10 PD SWP10 SWN10 VDDAG VSS olistep_swdrive
xdrive11 D11 DB11 PD SWP11 SWN11 VDDAG VSS olistep_swdrive
xdrive12 D12 DB12 PD SWP12 SWN12 VDDAG VSS olistep_swdrive
xdrive13 D13 DB13 PD SWP13 SWN13 VDDAG VSS olistep_swdrive
xdrive14 D14 DB14 PD SWP14 SWN14 VDDAG VSS olistep_swdrive
xdrive15 D15 DB15 PD SWP15 SWN15 VDDAG VSS olistep_swdrive
xdrive16 D16 DB16 PD SWP16 SWN16 VDDAG VSS olistep_swdrive
xdrive17 D17 DB17 PD SWP17 SWN17 VDDAG VSS olistep_swdrive
xdrive18 D18 DB18 PD SWP18 SWN18 VDDAG VSS olistep_swdrive

* ARRAY
xarray OUTP OUTN SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18 VBN VBC VSS olistep_array

* GATED SUPPLY of the drivers, the retimers and the clock buffer
xheader PD VDDAG VDDAGK VDDA VSS olistep_header
.ends olistep_source
