dict set predicted cs_tt_ff              3471.69
dict set predicted ci_tt_ff              4041.66
dict set predicted opamp_tail_ua_tt      11.2294
dict set predicted opamp_second_ua_tt    41.7582
dict set predicted opamp_supply_ua_tt    133.31
dict set predicted opamp_tail_ua_ss_hot  11.2294
dict set predicted opamp_second_ua_ss_hot 41.7582
dict set predicted opamp_supply_ua_ss_hot 133.31
