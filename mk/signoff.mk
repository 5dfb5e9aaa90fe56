# mk/signoff.mk -- extraction, DRC (Magic and KLayout), LVS and the kit-cell XOR of our cells.
# Every product lives under $(B)/ext and $(B)/signoff; a report file is written
# only when its check passes, so make re-runs a check until it is clean and
# then only when a cell or a driver changes.
SO_DIR     := tcl/signoff
SO_COMMON  := $(SO_DIR)/common.tcl tcl/env.tcl
SO_MAGS    := $(foreach c,$(LAYOUTS),$(B)/cells/$(c).mag)
SO_GDSS    := $(foreach c,$(LAYOUTS),$(B)/cells/$(c).gds)
SO_EXT     := $(foreach c,$(LAYOUTS),$(foreach m,lvs c rc,$(B)/ext/$(c)/$(c).$(m).spice))
SO_LVS     := $(foreach c,$(LAYOUTS),$(B)/signoff/lvs/$(c).pass)

.PHONY: extract drc drc-magic drc-klayout lvs xor signoff

extract: $(SO_EXT) ## extract our cells: build/ext/<cell>/<cell>.{lvs,c,rc}.spice
drc: drc-magic drc-klayout ## Magic and KLayout DRC of our cells between taps and in abutment arrays
drc-magic: $(B)/signoff/drc_magic.pass ## Magic full DRC (cells between taps, abutment array)
drc-klayout: $(B)/signoff/drc_klayout.pass ## kit KLayout deck (feol beol offgrid) on arrays composed in KLayout
lvs: $(SO_LVS) ## netgen LVS of each cell against cells/<cell>/schematic.spice
xor: $(B)/signoff/xor_kit.pass ## fail if a cell equals a kit cell on diff, poly, li1 and met1
signoff: extract drc lvs xor ## every sign-off check of our cells

# one extraction per cell and mode (each mode has its own work folder)
define so_extract_rule
$(B)/ext/$(1)/$(1).$(2).spice: $(B)/cells/$(1).mag $(SO_DIR)/extract.tcl $(SO_COMMON)
	tclsh $(SO_DIR)/extract.tcl $(2) $$< $(1) $(B)/ext/$(1)
endef
$(foreach c,$(LAYOUTS),$(foreach m,lvs c rc,$(eval $(call so_extract_rule,$(c),$(m)))))

define so_lvs_rule
$(B)/signoff/lvs/$(1).pass: $(B)/ext/$(1)/$(1).lvs.spice cells/$(1)/schematic.spice $(SO_DIR)/lvs.tcl $(SO_COMMON)
	@mkdir -p $$(@D)
	tclsh $(SO_DIR)/lvs.tcl $$< $(1) $(B)/signoff/lvs/$(1) | tee $$@.tmp
	mv $$@.tmp $$@
endef
$(foreach c,$(LAYOUTS),$(eval $(call so_lvs_rule,$(c))))

$(B)/signoff/drc_magic.pass: $(SO_MAGS) $(SO_DIR)/drc_magic.tcl $(SO_COMMON)
	@mkdir -p $(@D)
	tclsh $(SO_DIR)/drc_magic.tcl $(B)/signoff/drc $(SO_MAGS) | tee $@.tmp
	mv $@.tmp $@

$(B)/signoff/drc_klayout.pass: $(SO_GDSS) $(SO_MAGS) $(SO_DIR)/drc_klayout.tcl python/klayout/compose.py $(SO_COMMON)
	@mkdir -p $(@D)
	tclsh $(SO_DIR)/drc_klayout.tcl $(B)/signoff/drc $(SO_GDSS) | tee $@.tmp
	mv $@.tmp $@

$(B)/signoff/xor_kit.pass: $(SO_GDSS) $(SO_DIR)/xor_kit.tcl python/klayout/xor_kit.py $(SO_COMMON)
	@mkdir -p $(@D)
	tclsh $(SO_DIR)/xor_kit.tcl $(B)/signoff/xor $(SO_GDSS) | tee $@.tmp
	mv $@.tmp $@
