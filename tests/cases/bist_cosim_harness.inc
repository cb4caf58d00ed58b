* BIST co-simulation harness

.option noinit

.param va = 1.2
.param period = 12n
.param high_time = 7n

* Clock and reset
vcontrol control 0 0
aclock control clk clock_source
.model clock_source d_osc cntl_array=[-1 1] freq_array=[{1/period} {1/period}]
+ duty_cycle={high_time/period} init_phase=150 rise_delay=10p fall_delay=10p

vreset reset_level 0 pwl(0 0 26n 0 26.1n {va})
areset [reset_level] [rst_n] from_va
.model from_va adc_bridge in_low={va/2} in_high={va/2} rise_delay=10p fall_delay=10p

* Bridge Q at 70% and 30% of Va
aqhi [q_hi_level q_hi_level q_hi_level q_hi_level q_hi_level q_hi_level q_hi_level q_hi_level
+ q_hi_level q_hi_level q_hi_level q_hi_level q_hi_level q_hi_level q_hi_level q_hi_level]
+ [q_hi15 q_hi14 q_hi13 q_hi12 q_hi11 q_hi10 q_hi9 q_hi8 q_hi7 q_hi6 q_hi5 q_hi4 q_hi3 q_hi2 q_hi1 q_hi0]
+ q_above_70
aqlo [q_lo_level q_lo_level q_lo_level q_lo_level q_lo_level q_lo_level q_lo_level q_lo_level
+ q_lo_level q_lo_level q_lo_level q_lo_level q_lo_level q_lo_level q_lo_level q_lo_level]
+ [q_lo15 q_lo14 q_lo13 q_lo12 q_lo11 q_lo10 q_lo9 q_lo8 q_lo7 q_lo6 q_lo5 q_lo4 q_lo3 q_lo2 q_lo1 q_lo0]
+ q_above_30
.model q_above_70 adc_bridge in_low={0.7*va} in_high={0.7*va} rise_delay=10p fall_delay=10p
.model q_above_30 adc_bridge in_low={0.3*va} in_high={0.3*va} rise_delay=10p fall_delay=10p

* Controller
* d_cosim opens the library relative to the working directory, so the decks
* must be run from the repository root. The first node of each vector is its
* most significant bit (din[33] and dout[36]).
abist [q_lo15 q_lo14 q_lo13 q_lo12 q_lo11 q_lo10 q_lo9 q_lo8 q_lo7 q_lo6 q_lo5 q_lo4 q_lo3 q_lo2 q_lo1 q_lo0
+ q_hi15 q_hi14 q_hi13 q_hi12 q_hi11 q_hi10 q_hi9 q_hi8 q_hi7 q_hi6 q_hi5 q_hi4 q_hi3 q_hi2 q_hi1 q_hi0
+ rst_n clk]
+ [spare1 spare0 errors10 errors9 errors8 errors7 errors6 errors5 errors4 errors3 errors2 errors1 errors0
+ fail done d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 addr3 addr2 addr1 addr0 we ce]
+ lds_bist
.model lds_bist d_cosim simulation="build/bist/lds_bist_cosim.so" delay=200p

* Convert the status to analog
aerrors [errors10 errors9 errors8 errors7 errors6 errors5 errors4 errors3 errors2 errors1 errors0]
+ [errors10_level errors9_level errors8_level errors7_level errors6_level errors5_level
+ errors4_level errors3_level errors2_level errors1_level errors0_level] to_unit
astatus [done fail ce] [done_level fail_level ce_level] to_unit
.model to_unit dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=50p t_fall=50p

* Drive the macro inputs at Va
amacro [ce we addr3 addr2 addr1 addr0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [macro_ce macro_we macro_a3 macro_a2 macro_a1 macro_a0 macro_d15 macro_d14 macro_d13 macro_d12
+ macro_d11 macro_d10 macro_d9 macro_d8 macro_d7 macro_d6 macro_d5 macro_d4 macro_d3 macro_d2
+ macro_d1 macro_d0] to_va
.model to_va dac_bridge out_low=0 out_high={va} out_undef={va/2} input_load=1f t_rise=50p t_fall=50p
