# Flow: timing derate in the constraints

The first flow run stopped when the floorplan step read the constraints, with STA-0110 ("only
one of -early and -late can be specified"). The constraints had set the 5% derate as
`set_timing_derate -early 0.95 -late 1.05`, which OpenSTA refuses. Each side now has its own
command, for cell and net delays alike, and the flow's written SDC (`6_final.sdc`) carries both
factors to the end of the run.
