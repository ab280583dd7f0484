"""Types out spice/sacram_replica.spice: run from the project root."""

STACKS = 6
ROWS = 16
COLUMNS = 16

# Drawn pitch and extracted wire figures, as in the core's generator
CELL_WIDTH_UM = 6.4
CELL_HEIGHT_UM = 6.5
BITLINE_FF_PER_UM = 0.20
WORDLINE_FF_PER_UM = 0.26

ACCESS = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14"
DRIVE = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42"

HEAD = """.subckt sacram_replica rrwl pre_n sae_rep vdd vss

* PRECHARGE
xpre rbl_rep pre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as a column's precharge
xequ rbl_rep vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off, drain load of the equalizer

* DISCHARGE STACKS
* Six stacks trip the inverter when a 16-cell column has split by 133 mV (fs_hot)
* to 281 mV (sf_cold) at 1.0 V. Three stacks tripped at 370 to 510 mV, because the
* replica swing to the trip point is several times the wanted split.
"""

TAIL = """
* WIRE AND SENSE LOAD
cwire rbl_rep vss {bitline:.2f}f $ {bitline_um:.0f} um of bitline
xsense_load vdd rbl_rep vdd vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sense input gate, drains precharged

* TRIP INVERTER
xinv_p sae_rep rbl_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pull-up: trips early in the fall
xinv_n sae_rep rbl_rep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down holds sae_rep low at precharge

.ends
"""


def main():
    lines = [HEAD]
    for row in range(STACKS):
        lines.append(f"xacc{row} rbl_rep rrwl rep{row} vss {ACCESS} $ cell read access\n")
        lines.append(f"xdrv{row} rep{row} vdd vss vss {DRIVE} $ cell read drive, always on\n")
    lines.append("\n* IDLE ROWS\n")
    for row in range(STACKS, ROWS):
        lines.append(f"xload{row} rbl_rep vss rep{row} vss {ACCESS} $ drain load of an idle row\n")
        lines.append(f"xoff{row} rep{row} vss vss vss {DRIVE} $ cell read drive\n")
    lines.append("\n* DUMMY READ ROW\n")
    lines.append("* rrwl carries what a read wordline carries: one read stack a side for each of 16 cells.\n")
    for column in range(STACKS, COLUMNS):
        lines.append(f"xdon{column} vss rrwl don{column} vss {ACCESS} $ conducting side, parked at vss\n")
        lines.append(f"xdond{column} don{column} vdd vss vss {DRIVE} $ cell read drive, on\n")
    for column in range(COLUMNS):
        lines.append(f"xdoff{column} vdd rrwl doff{column} vss {ACCESS} $ idle side on a precharged bitline\n")
        lines.append(f"xdoffd{column} doff{column} vss vss vss {DRIVE} $ cell read drive, off\n")
    wordline_um = COLUMNS * CELL_WIDTH_UM
    lines.append(f"cwire_rrwl rrwl vss {wordline_um * WORDLINE_FF_PER_UM:.2f}f $ {wordline_um:.0f} um, as a read wordline\n")
    bitline_um = ROWS * CELL_HEIGHT_UM
    lines.append(TAIL.format(bitline=bitline_um * BITLINE_FF_PER_UM, bitline_um=bitline_um))
    with open("spice/sacram_replica.spice", "w") as netlist:
        netlist.write("".join(lines))


if __name__ == "__main__":
    main()
