* two_inputs with every state but one awake

xtwo_inputs_sleep_a0b0 0 0 0 0 0 vpb vpwr y two_inputs
xtwo_inputs_sleep_a0b1 0 0 0 0 0 vpb vpwr y two_inputs
xtwo_inputs_sleep_a1b0 0 0 0 0 0 vpb vpwr y two_inputs
xtwo_inputs_sleep_a1b1 0 0 0 0 0 vpb vpwr y two_inputs
xtwo_inputs_awake_a0b0 0 0 0 0 0 vpb vpwr y two_inputs
xtwo_inputs_awake_a0b1 0 0 0 0 0 vpb vpwr y two_inputs
xtwo_inputs_awake_a1b0 0 0 0 0 0 vpb vpwr y two_inputs
.control
op
let two_inputs_sleep_a0b0_pw = 1
let two_inputs_sleep_a0b1_pw = 1
let two_inputs_sleep_a1b0_pw = 1
let two_inputs_sleep_a1b1_pw = 1
let two_inputs_awake_a0b0_pw = 1
let two_inputs_awake_a0b1_pw = 1
let two_inputs_awake_a1b0_pw = 1
let two_inputs_sleep_worst_pw = 1
let two_inputs_sleep_mean_pw = 1
let two_inputs_awake_worst_pw = 1
let two_inputs_awake_mean_pw = 1
.endc
.end
