# Uxtri: build, characterise, sign off. The steps themselves live in build/uxtri and signoff.
KIT ?= sky130hd
CORNER ?= tt_025C_1v80
JOBS ?= $(shell nproc)
BUILD := build

.PHONY: all setup build characterise between install-liberty unit signoff recheck pending check clean

all: build

setup:
	tools/install-deps

build: setup
	cmake -S . -B $(BUILD) -G Ninja
	cmake --build $(BUILD)

characterise: build
	$(BUILD)/uxtri characterise --kit $(KIT) --corner $(CORNER) -j $(JOBS)

between: build
	$(BUILD)/uxtri between --kit $(KIT) -j $(JOBS)

install-liberty:
	mkdir -p liberty/$(KIT)
	cp $(BUILD)/liberty/$(KIT)/*.lib liberty/$(KIT)/

unit: build
	ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)

signoff:
	signoff run signoff/$(KIT).toml

recheck:
	$(BUILD)/uxtri recheck --kit $(KIT) -j $(JOBS)

pending: build
	$(BUILD)/uxtri pending signoff/pending

check: unit characterise between signoff recheck pending

clean:
	rm -rf $(BUILD)
