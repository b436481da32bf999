# BRING-UP
BRINGUP_GOAL := $(.DEFAULT_GOAL)
BRINGUP_DIR := build/bringup
BRINGUP_OBJ := $(BRINGUP_DIR)/obj
BRINGUP_BIN := $(BRINGUP_OBJ)/Vbringup_top
BRINGUP_RTL := $(sort $(wildcard rtl/*.sv))
BRINGUP_PACKAGES := $(sort $(wildcard model/*_params.sv model/*_pkg.sv))
BRINGUP_MODELS := $(BRINGUP_PACKAGES) $(filter-out $(BRINGUP_PACKAGES),$(sort $(wildcard model/*.sv)))
BRINGUP_SV := $(BRINGUP_RTL) $(BRINGUP_MODELS) tb/bringup_top.sv
BRINGUP_CFLAGS := -std=c11 -O2 -Wall -Wextra -Werror
BRINGUP_JOBS ?= 2
BRINGUP_ARGS ?=

$(BRINGUP_DIR)/bringup.o: sw/bringup.c sw/bringup.h
	@mkdir -p $(BRINGUP_DIR)
	gcc $(BRINGUP_CFLAGS) -c -o $@ $<

# gcc builds the firmware as plain C. Verilator links the object with its
# own C++ harness, which owns simulated time and serves each APB access.
$(BRINGUP_BIN): $(BRINGUP_SV) sw/bringup_main.cpp sw/bringup.h $(BRINGUP_DIR)/bringup.o
	@test -n "$(BRINGUP_RTL)" || { echo "bringup: no RTL in rtl/" >&2; exit 1; }
	@echo "verilator: building $@, log in $(BRINGUP_DIR)/verilator.log"
	@verilator --cc --exe --build --timing -j $(BRINGUP_JOBS) --top-module bringup_top \
	  --timescale 1ps/1fs -Wno-fatal --Mdir $(BRINGUP_OBJ) \
	  -CFLAGS -I$(CURDIR)/sw $(BRINGUP_SV) $(CURDIR)/sw/bringup_main.cpp $(CURDIR)/$(BRINGUP_DIR)/bringup.o \
	  > $(BRINGUP_DIR)/verilator.log 2>&1 || { tail -n 40 $(BRINGUP_DIR)/verilator.log >&2; exit 1; }

bringup-build: $(BRINGUP_BIN)

bringup-run: $(BRINGUP_BIN)
	@test -f tb/params/$(CORNER).txt || { echo "bringup: no parameter file tb/params/$(CORNER).txt" >&2; exit 1; }
	$(BRINGUP_BIN) +n=$(N) +params=tb/params/$(CORNER).txt $(BRINGUP_ARGS)

# every corner and N, one summary line each
bringup-all: $(BRINGUP_BIN)
	@failed=0; for corner in tt ss ff; do for n in 10 12 14 16; do \
	  $(BRINGUP_BIN) +n=$$n +params=tb/params/$$corner.txt > $(BRINGUP_DIR)/$$corner-n$$n.log 2>&1 || failed=$$((failed + 1)); \
	  echo "$$corner $$(tail -n 1 $(BRINGUP_DIR)/$$corner-n$$n.log)"; \
	done; done; echo "bringup: $$failed of 12 runs did not lock"; test $$failed -eq 0

.PHONY: bringup-build bringup-run bringup-all

# An include placed above the first target of the including Makefile must not
# take over its default goal.
ifeq ($(BRINGUP_GOAL),)
.DEFAULT_GOAL :=
endif
