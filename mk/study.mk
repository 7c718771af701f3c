# Studies outside CI: configurations study/pintherm_study.toml, which holds no row, and
# study/pintherm_ripple_frequency.toml

STUDY_CONFIG := study/pintherm_study.toml
STUDY_CORNER ?= ss_cold
STUDY_JOBS ?= 2

.PHONY: ripple-paths

build/study/pintherm_frontend_split.spice: layout
	signoff extract $(STUDY_CONFIG) pintherm_frontend
	mkdir -p $(@D)
	$(PYTHON) study/split_frontend.py build/extracted/pintherm_frontend.spice $@

# the ripple shift with the front end's unit sources, its steering drivers and the sampler's gates made ideal in turn
ripple-paths: build/study/pintherm_frontend_split.spice
	signoff sim $(STUDY_CONFIG) ripple_paths --corner $(STUDY_CORNER)

comma := ,
space := $(subst ,, )
INJECTION_CORNERS ?= tt ss_cold ff_hot

.PHONY: bank-injection leak-paths
SWITCH_GROUPS := bank plate reset cds
build/study/integrator_ideal_bank.sp: analog/pintherm_sampler.spice analog/pintherm_integrator.spice benches/integrator.sp \
  study/ideal_switches.py
	$(PYTHON) study/ideal_switches.py build/study $(SWITCH_GROUPS)

# the integrator bench with the drawn bank gates and with ideal switches at each corner
bank-injection: build/study/integrator_ideal_bank.sp
	signoff sim $(STUDY_CONFIG) integrator integrator_ideal_bank --corner $(subst $(space),$(comma),$(INJECTION_CORNERS)) \
	  -j $(STUDY_JOBS) --out build/study/injection > build/study/injection.log 2>&1 || true
	$(PYTHON) study/injection.py build/study/injection/spec/integrator build/study/injection/spec/integrator_ideal_bank \
	  $(INJECTION_CORNERS)

# the integrator's leak and drift with the plate, reset and offset-sampling switches made ideal in turn
LEAK_CORNERS ?= ff_hot_1v62_rchigh ss_hot_rclow
LEAK_GROUPS := plate reset cds
leak-paths: build/study/integrator_ideal_bank.sp
	signoff sim $(STUDY_CONFIG) integrator $(LEAK_GROUPS:%=integrator_ideal_%) \
	  --corner $(subst $(space),$(comma),$(LEAK_CORNERS)) -j $(STUDY_JOBS) --out build/study/leak > build/study/leak.log 2>&1 || true
	$(PYTHON) study/leak_paths.py build/study/leak/spec $(subst $(space),$(comma),$(LEAK_GROUPS)) \
	  $(subst $(space),$(comma),$(LEAK_CORNERS))

.PHONY: ripple-frequency
# the shift against the frequency of a coherent square-wave ripple at tt, for the datasheet, with one run folder
# for each frequency and one (ripple_frequency=0) without ripple
RIPPLE_CONFIG := study/pintherm_ripple_frequency.toml
RIPPLE_FREQUENCIES ?= 500k 1meg 2meg 5meg 10meg 20meg 50meg
ripple-frequency: layout
	@mkdir -p build/study
	signoff sim $(RIPPLE_CONFIG) ripple_frequency --corner tt --at ripple_frequency=0,$(subst $(space),$(comma),$(RIPPLE_FREQUENCIES)) \
	  -j $(STUDY_JOBS) --out build/study/ripple_frequency > build/study/ripple_frequency.log 2>&1 || true
	$(PYTHON) study/plot_ripple_frequency.py build/study/ripple_frequency/spec/ripple_frequency \
	  $(subst $(space),$(comma),$(RIPPLE_FREQUENCIES)) doc/img/ripple_frequency.txt doc/img/ripple_frequency.png
