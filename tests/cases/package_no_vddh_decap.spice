* package network without its vddh decap

.subckt package_network board_vdd board_vss board_vddh vdd vss vddh
rvdd_package   board_vdd   vdd_bond    50m
lvdd_package   vdd_bond    vdd         1.5n
rvss_package   board_vss   vss_bond    50m
lvss_package   vss_bond    vss         1.5n
rvddh_package  board_vddh  vddh_bond   250m
lvddh_package  vddh_bond   vddh        7.5n
xdecap_vdd_1   vdd   vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=110
.ends package_network
