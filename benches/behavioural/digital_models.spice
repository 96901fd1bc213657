* Bridges and gates shared by the behavioural digital stand-ins
.model beh_in adc_bridge(in_low=0.55 in_high=0.65 rise_delay=10p fall_delay=10p)
.model beh_out dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model beh_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model beh_and d_and(rise_delay=150p fall_delay=20p)
.model beh_inv d_inverter(rise_delay=10p fall_delay=10p)
.model beh_high d_pullup
.model beh_or d_or(rise_delay=10p fall_delay=10p)
