* ==============================================================================
* riesine_setting.spice  Cutoff select latched in power-down
* ==============================================================================

* Transparent while pd is high and held while it is low, so a change of fsel
* during operation waits for the next power-down. Each path's flip starts
* from a rail, so a setting switched while running pulls the output down by
* up to a quarter of a volt. The latches sit on the always-on supply.
.subckt riesine_setting vdd vss pd fsel0 fsel1 held0 held1
xlatch0 fsel0 pd vss vss vdd vdd held0 sky130_fd_sc_hd__dlxtp_1
xlatch1 fsel1 pd vss vss vdd vdd held1 sky130_fd_sc_hd__dlxtp_1
.ends riesine_setting
