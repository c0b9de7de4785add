# RAFTER IBIS-AMI receiver model: make -C model/ami OUT=/some/dir  ->  OUT/librafter_rx.so
# C++17 with g++, position independent, only the AMI entry points and the sample API exported
# (-fvisibility=hidden; they carry visibility default; exports.map also keeps the C++ library's
# inline templates out of the export table). No -march=native (see the notes).
#
# Older Linux hosts: the shipped library links the C++ library statically (-static-libstdc++:
# no GLIBCXX_ or CXXABI_ version needed) against the shared libgcc_s.so.1 (GCC_3.0 .. GCC_4.2.0,
# on every Linux with a C++ runtime; a static libgcc would bind _dl_find_object of glibc 2.35),
# and wraps the few glibc symbols that this machine's glibc and its libstdc++.a bind at versions
# newer than GLIBC_2.18 (glibc_compat.cpp says which and how). Its glibc need is GLIBC_2.18 at
# most (tests/test_ami_model.py checks objdump -T of the built library).
#
# make -C model/ami asan OUT=/some/dir  ->  OUT/librafter_rx_asan.so: the same sources with
# AddressSanitizer and UndefinedBehaviorSanitizer (float-cast-overflow too, which -fsanitize=
# undefined leaves out in g++), stopping at the first report, and the C++ library's assertions
# (-D_GLIBCXX_ASSERTIONS); one object a source, so that make -j2 builds two at once. A program
# that loads it must have the ASan runtime first (linked with -fsanitize=address, or
# LD_PRELOAD=$(g++ -print-file-name=libasan.so)); tests/test_ami_bad_input.py does both.
CXX ?= g++
OUT ?= ../../build/ami
CXXFLAGS := -std=c++17 -O2 -fPIC -fvisibility=hidden -Wall -Wextra
SRCS := ami_tree.cpp rafter_rx.cpp flash2.cpp train.cpp ami_api.cpp sample_api.cpp
HDRS := ami_tree.h rafter_rx.h flash2.h train.h handles.h rafter_sample.h rafter_params.def exports.map
WRAP := fmod log exp pow fstat64 pthread_once __libc_single_threaded getentropy arc4random
LINKFLAGS := -static-libstdc++ $(WRAP:%=-Wl,--wrap=%)
SANFLAGS := -std=c++17 -O1 -g -fPIC -fvisibility=hidden -Wall -Wextra \
  -fsanitize=address,undefined,float-cast-overflow -fno-sanitize-recover=all \
  -fno-omit-frame-pointer -D_GLIBCXX_ASSERTIONS
SANOBJS := $(SRCS:%.cpp=$(OUT)/asan/%.o)

.PHONY: all asan clean
all: $(OUT)/librafter_rx.so
asan: $(OUT)/librafter_rx_asan.so

$(OUT)/librafter_rx.so: $(SRCS) glibc_compat.cpp $(HDRS) Makefile
	mkdir -p $(OUT)
	$(CXX) $(CXXFLAGS) -shared $(LINKFLAGS) -Wl,--version-script=exports.map -o $@ $(SRCS) glibc_compat.cpp

$(OUT)/asan/%.o: %.cpp $(HDRS) Makefile
	mkdir -p $(OUT)/asan
	$(CXX) $(SANFLAGS) -c -o $@ $<

$(OUT)/librafter_rx_asan.so: $(SANOBJS) exports.map
	$(CXX) $(SANFLAGS) -shared -Wl,--version-script=exports.map -o $@ $(SANOBJS)

clean:
	rm -f $(OUT)/librafter_rx.so $(OUT)/librafter_rx_asan.so $(SANOBJS)
