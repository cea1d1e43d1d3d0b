* bench network whose load has lost its ramp capacitor

bload_ramp    0 load_ramp  i = {0.8m * load_scale} * (v(load_enable, vss) > {0.5 * supply_vdd} ? 1 : 0)
rload_ramp    load_ramp  0  1g
bload         vdd vss  i = 60m * min(max(v(load_ramp), 0), 1)
