* a device without its width
.subckt load_slice en out vddp vss
xn out en vss vss sky130_fd_pr__nfet_01v8 l=0.15
.ends load_slice
