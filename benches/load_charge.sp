astgate switch gate charge under an ideal ramp, the load alone

* gate ramps 0 to vdd in 1 ns from 1 ns, then held for the rest of the 5 ns half period
vgate gate_src 0 pwl(0 0 1n 0 2n {vdd})

* the specified switch on its drain load, as in the driver fixture
vsense_load gate_src gate_load 0
xsw_load drain_load gate_load 0 0 sg13_hv_nmos w=2000u l=0.45u ng=200
xrl_load vsw_src drain_load 0 rsil w=1u l=46.3u
vvsw vsw_src 0 {vsw}

* the same switch with its drain grounded
vsense_grounded gate_src gate_grounded 0
xsw_grounded 0 gate_grounded 0 0 sg13_hv_nmos w=2000u l=0.45u ng=200

* one finger of the same width, on its load and grounded
vsense_single_load gate_src gate_single_load 0
xsw_single_load drain_single_load gate_single_load 0 0 sg13_hv_nmos w=2000u l=0.45u ng=1
xrl_single_load vsw_src drain_single_load 0 rsil w=1u l=46.3u
vsense_single_grounded gate_src gate_single_grounded 0
xsw_single_grounded 0 gate_single_grounded 0 0 sg13_hv_nmos w=2000u l=0.45u ng=1

.tran 2p 6n 0 20p

.control
set num_threads=1
run

* gate charge over the rising half period, 1 ns to 6 ns
meas tran q_load integ i(vsense_load) from=1n to=6n
meas tran q_grounded integ i(vsense_grounded) from=1n to=6n
meas tran q_single_load integ i(vsense_single_load) from=1n to=6n
meas tran q_single_grounded integ i(vsense_single_grounded) from=1n to=6n
meas tran drain_end_v find v(drain_load) at=6n
let qg_pc = q_load * 1e12
let qg_grounded_pc = q_grounded * 1e12
let qg_ng1_pc = q_single_load * 1e12
let qg_ng1_grounded_pc = q_single_grounded * 1e12
echo qg_pc = $&qg_pc
echo qg_grounded_pc = $&qg_grounded_pc
echo qg_ng1_pc = $&qg_ng1_pc
echo qg_ng1_grounded_pc = $&qg_ng1_grounded_pc
.endc
.end
