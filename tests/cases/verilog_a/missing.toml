iq_ua = 10.736
gain_db = 72.687
ugf_mhz = 23.319
pm_deg = 52.145
iout_pos_ua = 70.635
sr_rise = 8.950
sr_fall = 10.004
offset_mv = -0.207
ioff_na = 0.2061
settle_us = 9.831
