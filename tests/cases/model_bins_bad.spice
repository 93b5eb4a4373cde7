* Test input of scripts/check_model_bins.py: two geometries whose ss model bin
* ngspice calls fatal (an hvt pfet 0.42/0.5 and a pfet 1/20) and one that is
* clean at every corner.
.subckt model_bins_case a b vdd vss
xbad0 a b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
xbad1 a b vdd vdd sky130_fd_pr__pfet_01v8     w=1    l=20
xgood a b vss vss sky130_fd_pr__nfet_01v8     w=1    l=0.5
.ends model_bins_case
