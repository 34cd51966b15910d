* thrax_qload: q mixer termination, stands in for the amplifier inputs
.subckt thrax_qload vss vcm in_p in_n

* 5 kohm a side, the amplifier's r1 into its virtual ground
xr_p in_p vcm vss sky130_fd_pr__res_high_po w=1 l=14.5
xr_n in_n vcm vss sky130_fd_pr__res_high_po w=1 l=14.5

.ends thrax_qload
