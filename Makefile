# Uxtri: build, characterise, sign off. The steps themselves live in build/uxtri and signoff.
# One kit alone: make check-kit KIT=sg13g2 (or characterise, between, signoff, recheck with KIT=).
KITS := sky130hd sg13g2
KIT ?= sky130hd
CORNER_sky130hd := tt_025C_1v80
CORNER_sg13g2 := typ_1p20V_25C
CORNER ?= $(CORNER_$(KIT))
JOBS ?= $(shell nproc)
BUILD := build
UXTRI := $(BUILD)/uxtri

.PHONY: all setup build characterise between study reports install-liberty unit signoff recheck pending check check-kit clean

all: build

setup:
	tools/install-deps

build: setup
	cmake -S . -B $(BUILD) -G Ninja
	cmake --build $(BUILD)

characterise: build
	$(UXTRI) characterise --kit $(KIT) --corner $(CORNER) -j $(JOBS)

between: build
	$(UXTRI) between --kit $(KIT) -j $(JOBS)

# The study reads the characterise session's study.json and the library it wrote.
study: build
	$(UXTRI) study --kit $(KIT) --out $(BUILD)/reports

# The committed reports, from a clean tree so that each names its commit alone
reports: build
	$(UXTRI) study --kit $(KIT) --out reports

install-liberty:
	mkdir -p liberty/$(KIT)
	cp $(BUILD)/liberty/$(KIT)/*.lib liberty/$(KIT)/

unit: build
	ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)

signoff:
	signoff run signoff/$(KIT).toml

recheck: build
	$(UXTRI) recheck --kit $(KIT) -j $(JOBS)

pending: build
	$(UXTRI) pending signoff/pending

check-kit: unit characterise study between signoff recheck pending

# Every kit: each kit's session, study and between-points run on a core of its own, then signoff one
# kit at a time, because its fault runs copy the whole build folder.
check: unit
	$(MAKE) -j $(words $(KITS)) --output-sync=target $(addprefix .session-,$(KITS))
	status=0; for kit in $(KITS); do signoff run signoff/$$kit.toml || status=1; done; exit $$status
	$(MAKE) -j $(words $(KITS)) --output-sync=target $(addprefix .recheck-,$(KITS))
	$(UXTRI) pending signoff/pending

.session-%:
	$(UXTRI) characterise --kit $* --corner $(CORNER_$*) -j 1
	$(UXTRI) study --kit $* --corner $(CORNER_$*) --out $(BUILD)/reports
	$(UXTRI) between --kit $* -j 1

.recheck-%:
	$(UXTRI) recheck --kit $* -j 1

clean:
	rm -rf $(BUILD)
