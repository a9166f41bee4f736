# ----------------------------------------------------------------------------
# Makefile  leaf-cell netlists of the Slatone VCO
# ----------------------------------------------------------------------------

CELLS    := core_lo core_hi bias buf aac
BUILD    := build/cells
KIT      := ihp-sg13g2
XSCHEMRC  = $(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc
DRAWN    := core_lo core_hi
MAGICRC   = $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
PYTHON_EXE ?= python3

# Port order of every cell, as spice/slatone.sp instantiates it
PORTS_core_lo := d_p d_n g_p g_n vtune vvar vbank cb0 cb1 ntail vdd vss
PORTS_core_hi := d_p d_n g_p g_n vtune vvar vbank cb0 cb1 ntail vdd vss
PORTS_bias    := ibias en_lo en_hi ntail_lo ntail_hi vg_lo vg_hi nbuf_lo nbuf_hi vvar vbank vamp_lo vamp_hi vdd vss
PORTS_buf     := in_p in_n out_p out_n nbuf vdd vss
PORTS_aac     := d_p d_n ntail vamp en other tone vdd vss

.PHONY: all netlists layout merged crossings bank-q datasheet clean code-step FORCE
.DELETE_ON_ERROR:

all: netlists layout merged

netlists: $(CELLS:%=$(BUILD)/%.spice)

# ============================================================================
# Netlists
# ============================================================================
# Every run rebuilds and rechecks the netlists, because xschem exits 0 even
# when a symbol is missing and a netlist left in build/ proves nothing. Some
# xschem runs exit 1 when $HOME/.xschem does not exist, and runs started
# within the same second collide on the undo files unless undo is kept in
# memory.

$(BUILD)/%.spice: cells/%.sch FORCE
	@test -f "$(XSCHEMRC)" || { echo "$@: no xschemrc at $(XSCHEMRC)" >&2; exit 1; }
	@test -n "$(PORTS_$*)" || { echo "$@: no port order for cell $*" >&2; exit 1; }
	@mkdir -p $(BUILD) "$(HOME)/.xschem"
	@rm -f $@
	PDK=$(KIT) xschem --rcfile $(XSCHEMRC) -n -s -q --no_x \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/$(BUILD) $< > $(BUILD)/$*.log 2>&1 \
	    || { cat $(BUILD)/$*.log >&2; exit 1; }
	@test -s $@ || { echo "$@: xschem wrote no netlist" >&2; exit 1; }
	@awk -v cell=$* -v ports="$(PORTS_$*)" "$$CHECK_NETLIST" $@

# A cell written by hand in SPICE is copied and checked the same way.
$(BUILD)/%.spice: cells/%.sp FORCE
	@test -n "$(PORTS_$*)" || { echo "$@: no port order for cell $*" >&2; exit 1; }
	@mkdir -p $(BUILD)
	@rm -f $@
	cp $< $@
	@awk -v cell=$* -v ports="$(PORTS_$*)" "$$CHECK_NETLIST" $@

# ============================================================================
# Layout
# ============================================================================
# Magic exits 0 after a failed command, so the run's log is searched as well.
# Magic writes rppd without its EXTBlock (111/0), which the kit needs to see
# a resistor, so the GDS gets it afterwards: pSD's outline in every rppd cell.

layout: netlists $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/core.tcl $(BUILD)/%.spice
	@test -f "$(MAGICRC)" || { echo "$@: no magicrc at $(MAGICRC)" >&2; exit 1; }
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 \
	    || { cat build/layout/$*.log >&2; exit 1; }
	@! grep -i -E 'error|unrecognized|unknown|not found|couldn.t|cannot' build/layout/$*.log >&2 \
	    || { echo "$@: Magic reported the lines above" >&2; exit 1; }
	@test -s $@ || { echo "$@: Magic wrote no GDS" >&2; exit 1; }
	$(PYTHON_EXE) -c "$$ADD_EXTBLOCK" $@ $*

# ============================================================================
# Extracted cores
# ============================================================================
# signoff extracts every finger as an instance of its own, which makes the
# benches three times slower than the schematic. Each core's netlist from
# signoff extract, through a configuration without an extracted key, is
# rewritten with each group of parallel fingers as one instance with m, and
# the sign-off configurations simulate that.

merged: layout $(DRAWN:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds slatone/fingers.py
	@mkdir -p build/merged
	@rm -f $@ build/extracted/$*.spice
	@printf '%s\n' 'include = "signoff/$*.limits.toml"' '[library]' 'cells = ["$*"]' \
	    'schematic = "build/cells/{cell}.spice"' 'layout = "build/layout/{cell}.gds"' \
	    > build/merged/$*.toml
	signoff extract build/merged/$*.toml $* > build/merged/$*.log 2>&1 \
	    || { cat build/merged/$*.log >&2; exit 1; }
	@head -1 build/extracted/$*.spice | grep -q 'extracted by Magic' \
	    || { echo "build/extracted/$*.spice: not Magic's extraction" >&2; exit 1; }
	python3 -m slatone.fingers build/extracted/$*.spice $@

# ============================================================================
# Crossing corners
# ============================================================================
# Kept out of all and CI, because it simulates the main and loop benches at
# four corners for about half an hour, two runs at once. The configuration
# lies outside signoff/*.toml so that CI does not run it. The tables go to
# build/signoff/crossings/crossings.rst, and are copied into doc/crossings.rst
# with the name of their run. A failed sim still gets its tables, and make
# then fails.

CROSSINGS        := signoff/outside_ci/crossings.toml
CROSSING_CORNERS := slow_cold_hv,fast_hot_lv,pass_wcs_mos_ff,pass_bcs_mos_ss

crossings: merged
	status=0; \
	signoff sim $(CROSSINGS) loop main --corner $(CROSSING_CORNERS) --samples 0 -j 2 \
	    --out build/signoff/crossings || status=1; \
	$(PYTHON_EXE) -m slatone.crossing_table build/signoff/crossings $(CROSSINGS) \
	    build/signoff/crossings/crossings.rst || status=1; \
	exit $$status

# Coarse bank admittance and Q at tt, each bit off and on, outside CI. The
# deck runs through a configuration of its own under build/.
bank-q: netlists
	@printf '%s\n' 'include = "signoff/slatone.limits.toml"' '[library]' \
	    'cells = ["core_lo", "core_hi", "bias", "buf", "aac"]' \
	    'schematic = "build/cells/{cell}.spice"' 'bench = "bank_q"' \
	    'reason = "bank admittance run outside CI"' '[[bench]]' \
	    'name = "bank_q"' 'deck = "benches/bank_q.sp"' > build/bank_q.toml
	signoff sim build/bank_q.toml bank_q --corner tt --schematic --samples 0
	grep -h 'bank code' build/signoff/bank_q.sim.bank_q/spec/bank_q/tt/run.log

# ============================================================================
# Datasheet
# ============================================================================
# Tables and curves from a whole sign-off run folder, which this target
# never simulates.

RUN ?= build/signoff/slatone

datasheet:
	$(PYTHON_EXE) -m slatone.datasheet $(RUN) doc/datasheet_results.rst
	$(PYTHON_EXE) -m slatone.plots spectrum $(RUN)/spec/main/tt doc/spectrum_tt.png
	$(PYTHON_EXE) -m slatone.plots tune $(RUN) doc/tune.png
	$(PYTHON_EXE) -m slatone.plots phase_noise $(RUN) doc/phase_noise.png
	$(PYTHON_EXE) -m slatone.plots startup $(RUN)/spec/startup/tt doc/startup_tt.png
	$(PYTHON_EXE) -m slatone.plots loop $(RUN)/spec/loop/tt doc/loop_tt.png

clean:
	rm -rf build

FORCE:

# ============================================================================
# Netlist check
# ============================================================================
# Fails on a missing symbol, a .subckt that is absent, empty or out of port
# order, a line it cannot parse, a device outside the kit's list, and a MOS
# whose as, ad, ps or pd differ from what the kit's sg13_lv wrapper computes
# for its w and ng (so a retuned width cannot leave stale diffusions).

define CHECK_NETLIST
function fail(message) {
    printf "%s: %s\n", FILENAME, message > "/dev/stderr"
    failed = 1
}

function value(text,    unit, scale) {
    unit = substr(text, length(text))
    scale = (unit == "f") ? 1e-15 : (unit == "p") ? 1e-12 : (unit == "n") ? 1e-9 : \
            (unit == "u") ? 1e-6 : (unit == "m") ? 1e-3 : (unit == "k") ? 1e3 : 1
    if (scale != 1) text = substr(text, 1, length(text) - 1)
    if (text !~ /^[0-9.]+([eE][-+]?[0-9]+)?$$/) return -1
    return text * scale
}

function param(fields, count, key,    i) {
    for (i = 1; i <= count; i++)
        if (index(fields[i], key "=") == 1) return value(substr(fields[i], length(key) + 2))
    return -1
}

function close_to(actual, expected) {
    return expected > 0 && actual > 0 && actual / expected > 0.999 && actual / expected < 1.001
}

function check_mos(name, fields, count,    w, ng, finger, half, z1, z2, a_s, a_d, p_s, p_d) {
    z1 = 0.34e-6; z2 = 0.38e-6
    w = param(fields, count, "w"); ng = param(fields, count, "ng")
    if (w <= 0 || ng < 1 || ng != int(ng)) { fail(name ": bad w or ng"); return }
    finger = (w / ng > 0.15e-6) ? w / ng : 0.15e-6
    if (ng % 2) {
        half = (ng - 1) / 2
        a_s = a_d = finger * (z1 + half * z2)
        p_s = p_d = 2 * (finger * (half + 1) + z1 + half * z2)
    } else {
        half = (ng - 2) / 2
        a_s = finger * (2 * z1 + half * z2)
        a_d = finger * z2 / 2 * ng
        p_s = 2 * (finger * (2 + half) + 2 * z1 + half * z2)
        p_d = (finger + z2) * ng
    }
    if (!close_to(param(fields, count, "as"), a_s)) fail(name ": as is not the kit's value")
    if (!close_to(param(fields, count, "ad"), a_d)) fail(name ": ad is not the kit's value")
    if (!close_to(param(fields, count, "ps"), p_s)) fail(name ": ps is not the kit's value")
    if (!close_to(param(fields, count, "pd"), p_d)) fail(name ": pd is not the kit's value")
}

BEGIN {
    nodes["sg13_lv_nmos"] = 4; nodes["sg13_lv_pmos"] = 4
    nodes["cap_cmim"] = 2
    nodes["rppd"] = 3; nodes["rhigh"] = 3; nodes["rsil"] = 3
}

/^\+/ { text[lines] = text[lines] " " substr($$0, 2); next }
{ text[++lines] = $$0 }

END {
    for (n = 1; n <= lines; n++) {
        line = text[n]
        count = split(line, fields, " ")
        if (line ~ /IS MISSING/) fail("missing symbol: " line)
        else if (count == 0 || fields[1] ~ /^\*/) continue
        else if (tolower(fields[1]) == ".subckt") {
            subckts++
            if (fields[2] != cell) fail("subckt is named " fields[2] ", not " cell)
            found = ""
            for (i = 3; i <= count; i++) found = found (i > 3 ? " " : "") fields[i]
            if (found != ports) fail("ports are \"" found "\", expected \"" ports "\"")
            inside = 1
        } else if (tolower(fields[1]) == ".ends") {
            if (!inside) fail(".ends without .subckt")
            inside = 0; ended++
        } else if (fields[1] ~ /^[xX]/) {
            if (!inside) fail("device outside the subckt: " fields[1])
            model = ""
            for (i = 2; i <= count; i++) if (fields[i] in nodes) { model = fields[i]; break }
            if (model == "") { fail(fields[1] ": no kit device"); continue }
            if (i - 2 != nodes[model]) fail(fields[1] ": " (i - 2) " nodes for " model)
            if (model ~ /^sg13_lv_/) check_mos(fields[1], fields, count)
            devices++
        } else fail("unparsed line: " line)
    }
    if (subckts != 1) fail(subckts + 0 " .subckt lines, expected one")
    if (ended != 1 || inside) fail("no matching .ends")
    if (devices == 0) fail("empty subckt")
    if (failed) exit 1
    printf "%s: %d ports, %d devices\n", cell, split(ports, unused, " "), devices
}
endef
export CHECK_NETLIST

# ============================================================================
# EXTBlock
# ============================================================================

define ADD_EXTBLOCK
import sys
import klayout.db as db

path, top = sys.argv[1:3]
layout = db.Layout()
layout.read(path)
if layout.cell(top) is None:
    sys.exit(f"{path}: no top cell {top}")
psd = layout.layer(14, 0)
block = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        outline = db.Region(cell.shapes(psd)).merged()
        if outline.is_empty():
            sys.exit(f"{path}: {cell.name} has no pSD")
        cell.shapes(block).insert(outline)
        count += 1
if count == 0:
    sys.exit(f"{path}: no rppd cell")
layout.write(path)
print(f"{path}: EXTBlock on {count} rppd cells")
endef
export ADD_EXTBLOCK

# ============================================================================
# Code step
# ============================================================================
# Kept out of all and CI like the crossing corners. Each band's switch nodes
# are timed from a code change back to half of vbank, and the band is then
# started again, at the four corners of the specification, two runs at once.

CODE_STEP         := signoff/outside_ci/code_step.toml
CODE_STEP_CORNERS := tt,ss_hot,ss_cold,ff_cold

code-step: merged
	signoff sim $(CODE_STEP) code_step_lo code_step_hi --corner $(CODE_STEP_CORNERS) \
	    --samples 0 -j 2 --out build/signoff/code_step
