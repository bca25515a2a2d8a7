* noise: noise figure over the band from the 50 ohm port, and each contributor at 915 mhz
.include benches/noise_common.sp

xlg rf_in pkg_in board_lg
.end
