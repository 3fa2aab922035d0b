# SHINE level shifter layout: transistors in one row (layout/rows.tcl).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/level_up.tcl
source [file join [file dirname [info script]] rows.tcl]
start level_up

# input inverter on VDDD: A enters at the left
mos XMIP lv_pmos 2 0.13 1 AB VDDD A VDDD
mos XMIN lv_nmos 1 0.13 1 AB VSS A VSS
# pull-downs and cross-coupled loads, each pair side by side
mos XMPA nmos 3 0.45 2 SA VSS A VSS
mos XMPB nmos 3 0.45 2 SB VSS AB VSS
mos XMLA pmos 1 1 1 SA VDD SB VDD
mos XMLB pmos 1 1 1 SB VDD SA VDD
# output inverter
mos XMOP pmos 4 0.45 1 Y VDD SA VDD
mos XMON nmos 2 0.45 1 Y VSS SA VSS

# SA and SB nearest the row in both channels; Y and the supplies outside
channels {SA SB AB VSS VDD VDDD Y} {SA SB AB A}
wire
finish {A Y VDD VDDD VSS}
quit -noprompt
