* KAYCOL bench photodiode

* Junction diode for the PD capacitance and a photocurrent that moves qsig in the window.
* The model has no reset of its own, so reset PD through TX while RSTB is low before tstart.
.subckt kaycol_photodiode PD VSS area=1 perim=4 qsig=1.98f tstart=0.45u tstop=1.45u
XD VSS PD sky130_fd_pr__diode_pw2nd_05v5 area={area} perim={perim}
IPH PD VSS PULSE(0 {qsig/(tstop-tstart)} {tstart} 1n 1n {tstop-tstart-1n} 1)
.ends kaycol_photodiode
