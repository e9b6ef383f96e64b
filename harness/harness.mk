# rx_logic harness and phase detector libraries

HARNESS_BUILD ?= $(or $(BUILD),build)/harness
HARNESS_RTL ?= rtl
VERILATOR ?= verilator
HARNESS_CC ?= gcc
HARNESS_CXX ?= g++
HARNESS_VFLAGS := --cc --x-assign unique --x-initial unique -CFLAGS "-fPIC -O2"
HARNESS_CXXFLAGS = -std=c++17 -O2 -Wall -shared -fPIC -isystem $$($(VERILATOR) --getenv VERILATOR_ROOT)/include \
	-isystem $$($(VERILATOR) --getenv VERILATOR_ROOT)/include/vltstd -Iharness -Ifirmware

.PHONY: harness

# The phase detector links the runtime library built for rx_logic, which saves a second build of it.
harness:
	@echo "harness: Verilating $(HARNESS_RTL)/*.sv (top rx_logic) into $(HARNESS_BUILD)/rx_logic"
	rm -rf $(HARNESS_BUILD)
	mkdir -p $(HARNESS_BUILD)
	$(VERILATOR) $(HARNESS_VFLAGS) --build --build-jobs 1 $(HARNESS_RTL)/*.sv --top-module rx_logic -Mdir $(HARNESS_BUILD)/rx_logic
	@echo "harness: compiling the training code (C11) and linking $(HARNESS_BUILD)/librxlogic.so"
	$(HARNESS_CC) -std=c11 -O2 -Wall -Wextra -fPIC -Ifirmware -c firmware/training.c -o $(HARNESS_BUILD)/training.o
	$(HARNESS_CXX) $(HARNESS_CXXFLAGS) -I$(HARNESS_BUILD)/rx_logic harness/harness.cpp $(HARNESS_BUILD)/training.o \
		$(HARNESS_BUILD)/rx_logic/Vrx_logic__ALL.a $(HARNESS_BUILD)/rx_logic/libverilated.a \
		-o $(HARNESS_BUILD)/librxlogic.so -lpthread
	@echo "harness: Verilating $(HARNESS_RTL)/phase_detector.sv alone and linking $(HARNESS_BUILD)/libphase_detector.so"
	$(VERILATOR) $(HARNESS_VFLAGS) $(HARNESS_RTL)/phase_detector.sv --top-module phase_detector -Mdir $(HARNESS_BUILD)/phase_detector
	$(MAKE) -s -C $(HARNESS_BUILD)/phase_detector -f Vphase_detector.mk Vphase_detector__ALL.a
	$(HARNESS_CXX) $(HARNESS_CXXFLAGS) -I$(HARNESS_BUILD)/phase_detector harness/phase_detector.cpp \
		$(HARNESS_BUILD)/phase_detector/Vphase_detector__ALL.a $(HARNESS_BUILD)/rx_logic/libverilated.a \
		-o $(HARNESS_BUILD)/libphase_detector.so -lpthread
	@echo "harness: built $(HARNESS_BUILD)/librxlogic.so and $(HARNESS_BUILD)/libphase_detector.so"
