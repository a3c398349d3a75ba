# Uxtri: build, characterise, sign off. The steps themselves live in build/uxtri and signoff.
# One kit alone: make check-kit KIT=sg13g2 (or characterise, between, signoff, recheck with KIT=).
KITS := sky130hd sg13g2
KIT ?= sky130hd
CORNER_sky130hd := tt_025C_1v80
CORNER_sg13g2 := typ_1p20V_25C
CORNER ?= $(CORNER_$(KIT))
# Every corner of the locked limits
CORNERS_sky130hd := ss_100C_1v60 tt_025C_1v80 ff_n40C_1v95
CORNERS_sg13g2 := slow_1p08V_125C typ_1p20V_25C fast_1p32V_m40C
# All six sessions, the longest first across both kits, because make starts them in this order
SESSIONS := sky130hd@ss_100C_1v60 sky130hd@ff_n40C_1v95 sky130hd@tt_025C_1v80 \
            sg13g2@fast_1p32V_m40C sg13g2@typ_1p20V_25C sg13g2@slow_1p08V_125C
JOBS ?= $(shell nproc)
BUILD := build
UXTRI := $(BUILD)/uxtri

.PHONY: all setup build characterise between centres study reports paths-reports install-liberty unit signoff recheck pending check check-kit clean

all: build

setup:
	tools/install-deps

build: setup
	cmake -S . -B $(BUILD) -G Ninja
	cmake --build $(BUILD)

characterise: build
	$(UXTRI) characterise --kit $(KIT) --corner $(CORNER) -j $(JOBS)

between: build
	$(UXTRI) between --kit $(KIT) --corner $(CORNER) -j $(JOBS)

# The centre of every grid cell at every corner of a kit with a library in build/liberty, outside CI
centres: build
	$(UXTRI) between --every-cell --kit $(KIT) -j $(JOBS)

# The study reads the characterise session's study.json and the library it wrote.
study: build
	$(UXTRI) study --kit $(KIT) --corner $(CORNER) --out $(BUILD)/reports

# The committed reports of every corner characterised, from a clean tree so that each names its commit alone
reports: build
	$(UXTRI) study --kit $(KIT) --out reports

# The committed timed-path reports of every corner, from a clean tree; signoff runs the paths bench
paths-reports: build
	signoff sim signoff/$(KIT).toml paths
	cp $(BUILD)/signoff/$(KIT).sim.paths/spec/paths/*/paths_$(KIT)_*.md reports/

install-liberty:
	mkdir -p liberty/$(KIT)
	cp $(BUILD)/liberty/$(KIT)/$(KIT)__$(CORNER).lib liberty/$(KIT)/

unit: build
	ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)

signoff:
	signoff run signoff/$(KIT).toml

recheck: build
	$(UXTRI) recheck --kit $(KIT) -j $(JOBS)

pending: build
	$(UXTRI) pending signoff/pending

# One kit at every corner, its sessions side by side
check-kit: unit
	$(MAKE) -j $(JOBS) --output-sync=target $(addprefix .session-$(KIT)@,$(CORNERS_$(KIT)))
	signoff run signoff/$(KIT).toml
	$(UXTRI) recheck --kit $(KIT) -j $(JOBS)
	$(UXTRI) pending signoff/pending

# Every kit and corner: each session with its study and between-points run on a core of its own,
# as many at once as there are cores, and each kit's signoff and recheck once its own sessions
# are done.
check: unit
	$(MAKE) -k -j $(JOBS) --output-sync=target $(addprefix .session-,$(SESSIONS)) $(addprefix .recheck-,$(KITS))
	$(UXTRI) pending signoff/pending

.signoff-sky130hd: $(addprefix .session-sky130hd@,$(CORNERS_sky130hd))
.signoff-sg13g2: $(addprefix .session-sg13g2@,$(CORNERS_sg13g2))
.signoff-%:
	signoff run signoff/$*.toml

# .session-KIT@CORNER
.session-%:
	$(UXTRI) characterise --kit $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) -j 1
	$(UXTRI) study --kit $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) --out $(BUILD)/reports
	$(UXTRI) between --kit $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) -j 1

.recheck-%: .signoff-%
	$(UXTRI) recheck --kit $* -j 1

clean:
	rm -rf $(BUILD)
