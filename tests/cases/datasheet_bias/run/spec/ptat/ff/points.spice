* test points of bias, as benches/run writes them
.param bit0=0 bit1=1 bit2=1 bit3=0
.param ramp=0.0001 settled=0.002 start_stop=0.005
.param load_w=16.0 load_l=8.0
.param supply_low=1.62 supply_nominal=1.8 supply_high=1.98
.param temp_cold=-40.0 temp_room=27.0 temp_hot=85.0
