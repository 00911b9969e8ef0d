# LICQ

LICQ is a second-order noise-coupled oscillatory quantizer for a time-based continuous-time
sigma-delta ADC, in SKY130 at 1.8 V. It turns a differential input of +-400 mV around 0.9 V
into a single-bit stream around a 100 MHz limit cycle. A summing amplifier adds the input to
two feedback paths, a passive low-pass A(s) turns the sum into a triangle, and a
zero-hysteresis comparator and a trimmed delay line close the loop. The loop oscillates at
about 1/(4 Td) with Td near 2.5 ns. Five double-edge flip-flops on five 400 MHz phases
re-time the delay-line output p onto a 250 ps grid, and their majority is the bitstream pq.
The noise-coupling filters F(s) and G(s) = 1 - F(s) are passive RC ladders derived from
T(z) = 1/(1 - z^-1)^2 through Tustin's transformation, so the time-quantization error
pq - p is fed back through G and shaped. The comparator and the trimmed delay line are
drawn, and every quantizer bench simulates them from their extracted netlists.

```
inp,inn -Rin-> sum -> summing amp -> Ra,Ca (A) -> comparator -> delay line -+-> p
                ^  ^                               (hold)       trim[4:0]   |
                |  +---------- F ladder <----------------------------------+
                |                                                           |
                +------------- G ladder <--- sampler (5 DETFF, majority) <--+
                                                   ^ ph0..ph4     |
                                                                  +--> pq, pqb
```

## Blocks

| Cell | Ports | Content | In the quantizer benches |
| --- | --- | --- | --- |
| licq_sum_amp | vdd vss en inp inn sump sumn outp outn outcm | Rin, NMOS pair with PMOS loads, CMFB error amplifier, resistor bias | schematic with wire estimates |
| licq_ladders | vdd vss hold p pb pq pqb sump sumn outp outn outcm cmpp cmpn | four F ladders, the DC paths of G, Rf with its lead capacitor, the common-mode sense, Ra and Ca, and the hold switches | schematic with wire estimates |
| licq_comparator | vdd vss en ready cmpp cmpn out hold | preamplifier, gain stages and inverters with no positive feedback; hold stays high until its own bias and ready are up | extracted layout |
| licq_delay_line | vdd vss en ph0 in trim0 trim1 trim2 trim3 trim4 p pb ready | current-starved stages biased from a switched-capacitor reference on ph0, 5-bit binary MIM trim | extracted layout |
| licq_sampler | vdd vss en p ph0 ph1 ph2 ph3 ph4 pq pqb | phase buffers, five double-edge flip-flops, majority of five | schematic with wire estimates |
| licq | vdd vss en inp inn ph0 ph1 ph2 ph3 ph4 trim0 trim1 trim2 trim3 trim4 pq pqb p | top level, wiring only (`cells/licq.spice`) | |

The trim search is `rtl/licq_trim.sv`, run in ngspice through d_cosim by the wrapper
`rtl/licq_trim_cosim.sv`. The ladder values come from `model/ladder_design.py`.

## Drawn blocks

Each drawn block is made by one Magic Tcl script from the kit's device generators
(`layout/licq_comparator.tcl`, `layout/licq_delay_line.tcl`), which reads its sizes from the
cell in `cells/`. `make layout` writes the GDS under `build/gds` and the plots below.

DRAWN_TABLE

![licq_comparator](doc/licq_comparator.png)

![licq_delay_line](doc/licq_delay_line.png)

## Results

RESULTS

## Use

Two commands do all set-up on a fresh machine with the EDA tools of this project's image
(ngspice 45 with XSPICE, Icarus Verilog, Magic, netgen, KLayout, the SKY130 PDK under
`$PDK_ROOT` and `signoff`):

- `make sim` draws both blocks and runs the whole quantizer at the typical corner.
- `make test` runs the unit tests and `signoff run` on every configuration in `signoff/`,
  side by side.

`signoff` is the project's sign-off tool, which the project needs but does not contain. The
last line of a run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure stands in `signoff/pending`, which lists every figure, part and planted
fault that is not met or not built yet.

| Configuration | Kind | What it judges |
| --- | --- | --- |
| `signoff/licq.toml` | models | every row of the quantizer on transistors, the drawn blocks extracted, the trim logic's testbench |
| `signoff/licq_comparator.toml` | analog | DRC, LVS and the residual hysteresis of the drawn comparator |
| `signoff/licq_delay_line.toml` | analog | DRC, LVS and the trim span of the drawn delay line |

Runs kept outside CI: `make comparator-delay`, `make delay-line-codes` and
`make sampler-delay` run the block benches at the three corners, `make crossings` runs each
block's shortest bench and the trim bench at the crossings of the specification's ranges
(`benches/crossings.toml`), and `make trim-smoke` runs the trim search through d_cosim
around a behavioural loop. `.ci/run` installs what is missing, calls `make test`, prints
`signoff/pending`, its wall time and the CPU minutes of each line of the plan.
