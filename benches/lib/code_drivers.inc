* TRIM DRIVERS
* The kit cells that the flow places on the code and busy outputs of the trim logic and on its
* comp input (flow/trim_sar_top.sv), at transistor level on vdd. The *_sar nodes are the
* SAR's own side of them.
xdrive_code4 code4 code4_sar vdd 0 sg13g2_buf_16
xdrive_code3 code3 code3_sar vdd 0 sg13g2_buf_16
xdrive_code2 code2 code2_sar vdd 0 sg13g2_buf_8
xdrive_code1 code1 code1_sar vdd 0 sg13g2_buf_4
xdrive_code0 code0 code0_sar vdd 0 sg13g2_buf_2
xdrive_busy busy busy_sar vdd 0 sg13g2_buf_1
xreceive_comp comp_sar comp vdd 0 sg13g2_buf_1
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
