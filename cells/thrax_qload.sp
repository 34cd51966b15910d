.subckt thrax_qload vss vcm in_p in_n

* r1 of the amplifier, 5 kohm a side into its virtual ground
xr_p in_p vcm vss sky130_fd_pr__res_high_po w=1 l=14.2
xr_n in_n vcm vss sky130_fd_pr__res_high_po w=1 l=14.2

.ends thrax_qload
