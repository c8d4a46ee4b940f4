# Netlist the loaded schematic and keep xschem's messages, which name shorted nets and overlapped instances
xschem netlist
set report [open $::env(OLISTEP_XSCHEM_REPORT) w]
puts -nonewline $report [xschem get infowindow_text]
close $report
exit
