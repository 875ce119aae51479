* channel and cells for every bench
* signoff drops the cell includes below, also through this file, and supplies
* its own view of each listed cell.
.include ../spice/hall_fe.spice
.include ../spice/sequencer_cosim.spice
.include ../bench/hall_plate.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/plate_drive.spice
.include ../build/xschem/spin_matrix.spice
.include ../build/xschem/gm_core.spice
.include ../build/xschem/chop_fb.spice
.include ../build/xschem/fold_cascode.spice
.include ../build/xschem/out_stage.spice
.include ../build/xschem/rstring.spice
