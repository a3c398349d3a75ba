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
# The CI sample: the typical corner of every configuration, the libraries that signoff's [[rebuilt]] names
SAMPLE := $(foreach kit,$(KITS),$(kit)@$(CORNER_$(kit)))
JOBS ?= $(shell nproc)
BUILD := build
UXTRI := $(BUILD)/uxtri

.PHONY: all setup build characterise between centres study libraries install-libraries unit signoff recheck \
        provenance pending check check-kit clean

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

# Every configuration and corner with its between run, study and timed paths, into build/;
# install-libraries copies the libraries and reports to where they are committed. Neither this
# nor check syncs the jobs' output, because make would hold each session's progress lines until
# the session ends.
libraries: build
	$(MAKE) -k -j $(JOBS) $(addprefix .library-,$(SESSIONS))

install-libraries:
	$(foreach kit,$(KITS),mkdir -p liberty/$(kit) && cp $(BUILD)/liberty/$(kit)/$(kit)__*.lib liberty/$(kit)/;)
	mkdir -p reports/plots
	cp $(BUILD)/reports/study_*.md $(BUILD)/reports/paths_*.md reports/
	cp $(BUILD)/reports/plots/* reports/plots/
	$(UXTRI) provenance

unit: build
	ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)

signoff:
	signoff run signoff/$(KIT).toml

recheck: build
	$(UXTRI) recheck --kit $(KIT) -j $(JOBS)

provenance: build
	$(UXTRI) provenance

pending: build
	$(UXTRI) pending signoff/pending

# One kit at every corner, its sessions side by side
check-kit: unit
	$(MAKE) -j $(JOBS) $(addprefix .session-$(KIT)@,$(CORNERS_$(KIT)))
	signoff run signoff/$(KIT).toml
	$(UXTRI) recheck --kit $(KIT) -j $(JOBS)
	$(UXTRI) provenance --kit $(KIT)
	$(UXTRI) pending signoff/pending

# The CI sample: each typical session with its between run and study on a core of its own, each
# kit's signoff and recheck once its own session is done, then the digest of every committed
# library and report.
check: unit
	$(MAKE) -k -j $(JOBS) $(addprefix .session-,$(SAMPLE)) $(addprefix .recheck-,$(KITS))
	$(UXTRI) provenance
	$(UXTRI) pending signoff/pending

.signoff-sky130hd: .session-sky130hd@$(CORNER_sky130hd)
.signoff-sg13g2: .session-sg13g2@$(CORNER_sg13g2)
.signoff-%:
	signoff run signoff/$*.toml

# .session-KIT@CORNER. A failed between run still leaves its verdict, which the study reports and fails on.
.session-%:
	$(UXTRI) characterise --kit $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) -j 1 --progress lines
	-$(UXTRI) between --kit $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) -j 1 --progress lines
	$(UXTRI) study --kit $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) --out $(BUILD)/reports

# .library-KIT@CORNER: a session and the timed paths of its library
.library-%: .session-%
	$(UXTRI) paths --kit $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) --kit-models \
	    --lib $(BUILD)/liberty/$(firstword $(subst @, ,$*))/$(firstword $(subst @, ,$*))__$(lastword $(subst @, ,$*)).lib \
	    --run $(BUILD)/paths/$(firstword $(subst @, ,$*))/$(lastword $(subst @, ,$*)) \
	    --report $(BUILD)/reports/paths_$(firstword $(subst @, ,$*))_$(lastword $(subst @, ,$*)).md

.recheck-%: .signoff-%
	$(UXTRI) recheck --kit $* -j 1

clean:
	rm -rf $(BUILD)
