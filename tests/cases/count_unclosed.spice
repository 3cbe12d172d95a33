* A cell that is never closed
.subckt divider vdd vss tap
xr_top vdd tap vss rppd w=0.5u l=9u
