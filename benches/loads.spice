* storage and load capacitors of the testbenches

.subckt storage20p top bottom
xunit0 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xunit1 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xunit2 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xunit3 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xunit4 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xunit5 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xunit6 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xunit7 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xunit8 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xunit9 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xunit10 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xunit11 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xunit12 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xunit13 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xunit14 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xunit15 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends storage20p

.subckt load5p top bottom
xunit0 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xunit1 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xunit2 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xunit3 top bottom sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends load5p
