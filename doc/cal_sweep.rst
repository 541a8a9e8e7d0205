.. written by benches/cal_sweep.tcl (make cal-sweep at commit c983d2d, 2026-12-26 06:53 UTC)

==========  ============================  ==========  ==========  ==========  ======
corner      residual                      max mV      sigma mV    over limit  cycles
==========  ============================  ==========  ==========  ==========  ======
typ         parked                              3.80        1.25           0      63
typ         running, before its search         24.64        6.40          14        
typ         running, after its search           4.46        1.28           0      63
ss_wcs_hot  parked                              5.43        1.55           0      63
ss_wcs_hot  running, before its search         27.59        6.29           8        
ss_wcs_hot  running, after its search           5.21        1.62           0      63
==========  ============================  ==========  ==========  ==========  ======

The limit is the specification's 12 mV. Cycles are the most from cal_en to cal_done of each search.

Spread drawn from 20 fixed-seed samples of the offsets bench, and of offset_running's short run for the
LO-induced offset, one sigma in mV:

- typ: OTA offset 0.378, comparator offset 0.654, mid-code output 0.461, LO-induced offset 6.456 (the LO shift's 6.468 less the noise-gain part's 0.387 in variance, mean shift -0.351, not drawn)
- ss_wcs_hot: OTA offset 0.394, comparator offset 0.626, mid-code output 0.532, LO-induced offset 5.482 (the LO shift's 6.317 less the noise-gain part's 3.137 in variance, mean shift -1.701, not drawn)

Seed by seed on transistors, the output shift when the LO starts from the short run, and for the
seeds that ran the whole sequence its own shift and the residual read with the LO running and the
LNA on, in mV:

==========  ====  ========  ===================  ========
corner      seed  LO shift  whole run, LO shift  residual
==========  ====  ========  ===================  ========
typ            1     -3.04                -3.04      0.32
typ            2      4.14                 4.14      1.62
typ            3      8.75                 8.75      2.67
typ            4    -10.91               -10.91      3.90
typ            5      2.26                 2.26      1.03
typ            6      1.07                               
typ            7      1.08                               
typ            8     -0.33                               
typ            9      6.22                               
typ           10     -9.37                               
typ           11     -2.75                               
typ           12     -9.49                               
typ           13     14.82                               
typ           14     -0.54                               
typ           15      1.09                               
typ           16     -1.06                               
typ           17    -10.21                               
typ           18     -0.40                               
typ           19      3.63                               
typ           20     -2.00                               
ss_wcs_hot     1     -1.21                -1.21      0.04
ss_wcs_hot     2      6.32                 6.32      2.55
ss_wcs_hot     3     12.16                12.16      1.11
ss_wcs_hot     4    -10.93               -10.93      3.67
ss_wcs_hot     5     -4.58                -4.58      0.20
ss_wcs_hot     6     -3.91                               
ss_wcs_hot     7     -2.46                               
ss_wcs_hot     8     -0.46                               
ss_wcs_hot     9      2.00                               
ss_wcs_hot    10     -8.55                               
ss_wcs_hot    11     -5.09                               
ss_wcs_hot    12     -8.90                               
ss_wcs_hot    13      9.90                               
ss_wcs_hot    14      0.20                               
ss_wcs_hot    15     -3.19                               
ss_wcs_hot    16     -0.09                               
ss_wcs_hot    17    -11.50                               
ss_wcs_hot    18     -5.88                               
ss_wcs_hot    19      2.67                               
ss_wcs_hot    20     -0.55                               
==========  ====  ========  ===================  ========
