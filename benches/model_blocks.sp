riesine model curves of the OTA and the buffer
* ==============================================================================
* model_blocks.sp  OTA transconductance table and buffer static curve
* ==============================================================================

.include ../spice/riesine_ota.spice
.include ../spice/riesine_bias.spice
.include ../spice/riesine_buffer.spice

vdd    vdd      0 {vdd}
vhigh  high     0 {vdd}
vmid   mid      0 0.9

* ------------------------------------------------------------------------------
* OTA alone at the 200 kHz setting, output held at the common mode
* ------------------------------------------------------------------------------
vcm    cm      0 dc 0.9
vdiff  diff    0 dc 0
bgp    gp      0 v = v(cm) + 0.5*v(diff)
bgn    gn      0 v = v(cm) - 0.5*v(diff)
egout  gout_src 0 cm 0 1
vgout  gout_src gout 0
igbias vdd     gbias dc 1u
xgbias vdd 0 0 gbias gib1 gib2 gibb riesine_bias
xgota  vdd 0 0 high gib1 gp gn gout high 0 high 0 0 high gready riesine_ota

* ------------------------------------------------------------------------------
* Buffer alone as a follower into the electrode load
* ------------------------------------------------------------------------------
vbin   bin     0 dc 0.9
xbbias vdd 0 0 bbias bib1 bib2 bibb riesine_bias
ibbias vdd     bbias dc 1u
xbbuf  vdd 0 0 bin bout bout bibb high riesine_buffer
rbload bout mid 20k
cbload bout mid 100p

.control
set num_threads=1
set numdgt=10
option reltol=1e-4
option klu
* every sweep point falls through to gmin stepping; skipping the first
* Newton attempt gives the same tables in 60 % of the time (design notes 73)
option noopiter

dc vdiff -0.1 0.1 0.02 vcm 0.8 1.0 0.1
let ota_current = -i(vgout)
wrdata model_blocks_ota.txt ota_current

dc vbin 0.78 1.02 0.02
let buffer_out = v(bout)
wrdata model_blocks_buffer.txt buffer_out
.endc

.end
