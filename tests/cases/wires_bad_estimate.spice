.subckt gigota_open tailg VSS
xwtg tailg 0 sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
.ends
