* common-mode reference from the reference pair
.subckt vcm vrefp vrefn vcm vss
* 2 x 550 kOhm draws 0.9 uA from the reference at tt (res_high_po, about 1 kOhm/um at w = 0.35),
* each a serpentine of ten 55 um legs, about 800 um2
xr1 vrefp vcm vss sky130_fd_pr__res_high_po w=0.35 l=550
xr2 vcm vrefn vss sky130_fd_pr__res_high_po w=0.35 l=550
* The sampling switches pump 17 to 24 nA into vcm. Through the 275 kOhm of the divider that holds it 2.5 to 3.1 mV
* above the midpoint where phase 1 ends, and 5 to 6 mV on average, whatever the decoupling.
* decoupling against the kicks of the sampling switches: sixteen 16 x 16 um MIM units, about 4100 um2. With two units
* the kicks peaked under 60 mV, but through the extracted integrator1 they reached the differential path: the tone
* run at tt read 50.2 dB with two units, 52.4 dB with eight and 54.5 dB with sixteen (one record each).
xc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc9 vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc10 vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc11 vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc12 vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc13 vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc14 vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc15 vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xc16 vcm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends vcm
