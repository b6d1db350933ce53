* operating point of the drawn core, the other cells as schematics
.include ../build/xschem/bandgap_amp.spice
.include ../build/xschem/bandgap_startup.spice
.include ../build/xschem/bandgap_trim.spice
.include ../build/xschem/bandgap_range.spice
.include operating.inc
.end
