# Logic cosimulation library
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/midrune_cosim.so
COSIM_TOP := rtl/midrune_cosim.v
COSIM_RTL := $(sort $(wildcard rtl/*.sv))
COSIM_OBJ := $(COSIM_DIR)/midrune_cosim_obj_dir

.PHONY: cosim
cosim: $(COSIM_LIB)

# vlnggen exits 0 when Verilator or g++ fails, and ngspice takes any option starting with "-"
# as its own. Only source files are passed, and the build is judged by its log and ports.
$(COSIM_LIB): $(COSIM_TOP) $(COSIM_RTL) rtl/cosim.mk
	@echo "cosim: building $@ from $(COSIM_TOP) and $(words $(COSIM_RTL)) SystemVerilog files"
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen $(abspath $(COSIM_TOP) $(COSIM_RTL)) < /dev/null > vlnggen.log 2>&1 \
	  || { tail -n 30 vlnggen.log; rm -f midrune_cosim.so; exit 1; }
	@if grep -E '%Error|%Warning|[Ee]rror:|unrecognized option|Can not find|Cannot find' $(COSIM_DIR)/vlnggen.log; then \
	  echo "cosim: vlnggen reported a problem, see $(COSIM_DIR)/vlnggen.log" >&2; rm -f $@; exit 1; fi
	@test -s $@ || { tail -n 30 $(COSIM_DIR)/vlnggen.log; echo "cosim: no $@ was built" >&2; exit 1; }
	@echo "cosim: checking the packed ports"
	@test "$$(grep -c VL_DATA $(COSIM_OBJ)/inputs.h)" = 1 && grep -qx 'VL_DATA(,inputs,17,0)' $(COSIM_OBJ)/inputs.h \
	  && test "$$(grep -c VL_DATA $(COSIM_OBJ)/outputs.h)" = 1 && grep -qx 'VL_DATA(,outputs,31,0)' $(COSIM_OBJ)/outputs.h \
	  && test "$$(grep -c VL_DATA $(COSIM_OBJ)/inouts.h)" = 0 \
	  || { cat $(COSIM_OBJ)/inputs.h $(COSIM_OBJ)/outputs.h; echo "cosim: expected one 18-bit input and one 32-bit output" >&2; \
	       rm -f $@; exit 1; }
	@echo "cosim: built $@"
