* common-mode reference from the reference pair
.subckt vcm vrefp vrefn vcm vss
* 2 x 50 kOhm draws 10 uA from the reference (res_high_po, about 320 Ohm/sq)
xr1 vrefp vcm vss sky130_fd_pr__res_high_po w=0.35 l=55
xr2 vcm vrefn vss sky130_fd_pr__res_high_po w=0.35 l=55
* decoupling against the kicks of the sampling switches, 16 x 16 um MIM
xc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends vcm
