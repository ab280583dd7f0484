# sacram

sacram is a 256-bit low-voltage SRAM hard macro for the always-on domain of a SKY130 microcontroller. It stores 64 words of 4 bits in 16 rows of 16 differential 12T cells, with a cross-point write and a read port that never touches the storage nodes. The four bits of a word sit four columns apart (4:1 interleave). The periphery runs from `vdd` (1.0 to 1.2 V). In power-down a PMOS header moves the array supply from `vdd` to the retention pin `vret` (0.7 V), and a small sequencer brings the array back and raises `ready`.

Every block is a hand-sized SPICE subcircuit for ngspice on the SKY130 device models. The wake-up sequencer is SystemVerilog, synthesized onto sky130_fd_sc_hd at build time and simulated in the macro as the kit's transistor netlists of its cells.

```
 clk cen wen a[5:0] d[3:0]                 pd rst_n settle[1:0]
   |                                          |
 +-v-----------+   ready, pre_en        +-----v------+  arr_on  +---------------+
 | sacram_ctrl |<-----------------------| sacram_seq |--------->| sacram_header |<- vdd, vret
 +-+---------+-+                        +------------+          +-------+-------+
   | ra      | rden, wren, pre_n, wpre_n, cws[3:0], sae[3:0]            | vdda
 +-v---------v--+   rwl[15:0], wwl[15:0], rrwl                +---------v-----------+
 | sacram_rowdec|============================================>| sacram_core         |
 +--------------+                                             | 16 x 16 sacram_cell |
                     cws[3:0], wdrv, wd[3:0]                  | replica column      |
 +--------------+   wbl/wblb[15:0]                            | 16 x precharge,     |
 | 4 x sacram_  |<===========================================>| sense amplifier     |
 | write        |                                             | tile: rows 0-3,     |
 +--------------+                                             | columns 0-1         |
                      sae_rep, sa[15:0]                       +---------+-----------+
                      output mux and q latches in sacram_ctrl <---------+  -> q[3:0]
```

## Results

RESULTS_TABLE

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | in | clock, inputs sampled on the rising edge, 25 MHz at most |
| cen | in | chip enable, active low |
| wen | in | write enable, active low; a read when high |
| a[5:0] | in | word address: `a[5:2]` row, `a[1:0]` column select |
| d[3:0] | in | write data |
| q[3:0] | out | read data, held from one read to the next |
| pd | in | power-down request, synchronous; 1 puts the array in retention |
| settle[1:0] | in | static; the sequencer waits `settle`+1 cycles after the header closes |
| rst_n | in | reset, active low, asynchronous assertion, released through two flip-flops; puts the array in retention |
| ready | out | 1 while accesses are accepted |
| vdd | supply | periphery, and the array when active |
| vret | supply | array in retention, 0.7 V |
| vss | ground | |

An access is accepted on a rising edge where `ready` was 1 before it. Accesses presented while `ready` is 0 are ignored and `q` holds.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, which runs the benches at every corner and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. Until then its last line is `SIGNOFF OPEN`, and every item still open stands in `signoff/pending` with its reason.

## Running

On a fresh machine with the tools of this one (ngspice, Yosys, Icarus Verilog, OpenROAD with its flow scripts, and the SKY130 kit under `$PDK_ROOT`):

```
bash .ci/run                          # installs pytest, then runs the test command below
make sim BENCH=pattern CORNER=tt      # the checkerboard on the whole macro at the typical corner
```

The test command is `make check`. It builds the synthesized sequencer and the typed netlists, runs the unit tests, then `signoff run -j 6` on each configuration in `signoff/`, and prints `signoff/pending`.

## Cost

COST_TABLE

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block; `sacram.spice` is the top level |
| rtl/ | the wake-up sequencer |
| benches/ | ngspice decks, and the generated stimulus in `benches/stim/` |
| sacram_tools/ | measurements that the benches use (readback, access time, SNM, droop, flips) and the stimulus generator |
| scripts/ | generators of typed netlists and stimulus, sequencer synthesis, flow and RTL bench |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design notes, the design review and the failure log |
| tests/ | unit tests, with their inputs in `tests/cases/` |
