# dll_ctrl: Icarus builds for ngspice co-simulation and for the testbench

IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
IVERILOG_FLAGS := -g2012 -Wall

RTL_DESIGN := rtl/dll_ctrl.sv
RTL_COSIM := $(RTL_DESIGN) rtl/dll_ctrl_cosim.sv
RTL_BENCH := $(RTL_DESIGN) tb/dll_ctrl_tb.sv

.PHONY: rtl rtl-bench rtl-synth rtl-speed

rtl: build/rtl/dll_ctrl_cosim.vvp

build/rtl/dll_ctrl_cosim.vvp: $(RTL_COSIM)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s dll_ctrl_cosim -o $@ $(RTL_COSIM)

build/rtl/dll_ctrl_tb.vvp: $(RTL_BENCH)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s dll_ctrl_tb -o $@ $(RTL_BENCH)

# vvp exits 0 whatever the checks found, so the tally on the last line decides
rtl-bench: build/rtl/dll_ctrl_tb.vvp
	$(VVP) -n $< > build/rtl/dll_ctrl_tb.log; status=$$?; cat build/rtl/dll_ctrl_tb.log; \
	  test $$status -eq 0 && tail -n 1 build/rtl/dll_ctrl_tb.log | grep -Eq '^[1-9][0-9]* passed, 0 failed$$'

# Generic synthesis as a check. Every flop must have an asynchronous active-low reset, and
# no latch may appear.
rtl-synth: $(RTL_DESIGN)
	@mkdir -p build/rtl
	$(YOSYS) -q -l build/rtl/dll_ctrl_synth.log \
	  -p 'read_slang $(RTL_DESIGN); synth -top dll_ctrl; check -assert; stat' \
	  -p 'select -assert-min 1 t:$$_DFF_PN0_' \
	  -p 'select -assert-none t:$$_*FF* t:$$_*LATCH* t:$$_SR_* %u %u t:$$_DFF_PN?_ t:$$_DFFE_PN?P_ %u %d'

# Simulator speed on dll_ctrl: 100000 logic cycles of tb/dll_ctrl_speed_tb.sv in Icarus and in
# Verilator, each timed by /usr/bin/time. The Verilator build is timed apart from its run.
RTL_SPEED := $(RTL_DESIGN) tb/dll_ctrl_speed_tb.sv

build/rtl/dll_ctrl_speed.vvp: $(RTL_SPEED)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s dll_ctrl_speed_tb -o $@ $(RTL_SPEED)

rtl-speed: build/rtl/dll_ctrl_speed.vvp
	/usr/bin/time -f 'icarus run: %e s wall, %U s user' $(VVP) -n $<
	rm -rf build/rtl/speed_verilator
	/usr/bin/time -f 'verilator build: %e s wall' verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style \
	  --Mdir build/rtl/speed_verilator --top-module dll_ctrl_speed_tb -o speed $(RTL_SPEED) > build/rtl/speed_verilator.log
	/usr/bin/time -f 'verilator run: %e s wall, %U s user' build/rtl/speed_verilator/speed
