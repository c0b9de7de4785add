# RAFTER IBIS-AMI receiver model: make -C model/ami OUT=/some/dir  ->  OUT/librafter_rx.so
# C++17 with g++, position independent, only the AMI entry points and the sample API exported
# (-fvisibility=hidden; they carry visibility default; exports.map also keeps the C++ library's
# inline templates out of the export table). No -march=native (see the notes).
CXX ?= g++
OUT ?= ../../build/ami
CXXFLAGS := -std=c++17 -O2 -fPIC -fvisibility=hidden -Wall -Wextra
SRCS := ami_tree.cpp rafter_rx.cpp ami_api.cpp sample_api.cpp
HDRS := ami_tree.h rafter_rx.h handles.h rafter_sample.h exports.map

.PHONY: all clean
all: $(OUT)/librafter_rx.so

$(OUT)/librafter_rx.so: $(SRCS) $(HDRS) Makefile
	mkdir -p $(OUT)
	$(CXX) $(CXXFLAGS) -shared -Wl,--version-script=exports.map -o $@ $(SRCS)

clean:
	rm -f $(OUT)/librafter_rx.so
