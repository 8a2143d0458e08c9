* wire estimates, as the top level writes them
.subckt gigota_open tailg pload VSS
xcore tailg pload VSS gigota_core
xwtg tailg VSS sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
xwpl pload VSS sky130_fd_pr__cap_mim_m3_1 w=0.85 l=1.35
.ends
