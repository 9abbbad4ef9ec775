# HOKSA: switched-capacitor sample-and-hold amplifier, SKY130 1.8 V

HOKSA samples a 0.4 to 1.2 V rail or current-sense voltage of a power-management chip at
1 MHz and holds it for a 10-bit SAR ADC: it drives the ADC's 0.5 pF sampling capacitor and
settles a full-scale step to 0.4 mV (half an LSB of 0.8 V) within 450 ns of the hold phase's
start, from 1.62 to 1.98 V and -40 to 125 C, with a buck converter on its supply. It is built
from SKY130 1.8 V devices at transistor level: a symmetrical cascode OTA with mirror current
gain, sized by Enz's large-signal sinh settling form, closed around a bottom-plate-sampled
capacitor network of MIM capacitors and low-threshold transmission gates.

This first cut is the whole circuit on transistors, as schematics with estimated wire loads;
nothing is drawn yet, and the model and the sequencer are still to come (signoff/pending).

## Block diagram

```
   IBIAS 5 uA                                   CLK 1 MHz   EN
      |                                             |        |
 +----v-------+ NBIAS NCAS PCAS          +----------v--------v-----+
 | hoksa_bias |------------------+       |      hoksa_clkgen       |--> HOLD HOLDB (ADC switch)
 +----^-------+                  |       | P1E P1 P2 + inverses    |
      | EN                       v       +-------------------------+
                            +---------+
 VCM 0.8 V ---------------->| + ota   |
        S1 (P1)    C_S 1 pF |         |--+-- OUT --> ADC 0.5 pF
 VIN --/TG/--- B ---||-- X->| -       |  |
        S2 (P2)  |          +---------+  |        C_L 2.5 pF (noise) at OUT
 VCM --/TG/------+       X --||--------- +        C_F 1 pF, top plates on X
                         X --/TG/------- +        S3 (P1E): unity-gain reset
                              hoksa_sc
```

Sample (CLK high): S1 and S3 closed, the OTA in unity gain, C_S charged to VCM + Vos - VIN.
P1E falls first and opens S3: that instant samples VIN, and S3's charge lands on X at a fixed
voltage. Hold (CLK low): S2 puts B at VCM, and C_S's charge moves to C_F:
OUT = VCM + Vos + (C_S/C_F)(VIN - VCM), which is VIN with unity gain around VCM. HOLD rises
after P2 and falls at least 1 ns before P2 falls, so the ADC has sampled before S2 opens.

| cell | file | what it is |
|---|---|---|
| hoksa | cells/hoksa.spice | top level (VDD VSS VIN VCM IBIAS CLK EN OUT HOLD HOLDB) |
| hoksa_ota | cells/hoksa_ota.spice | symmetrical cascode OTA, NMOS pair 44/0.7, 10 uA a side, mirror gains A1 = A3 = 1, every mirror output cascoded |
| hoksa_bias | cells/hoksa_bias.spice | NBIAS from the 5 uA bench current, PCAS and NCAS from self-cascodes that track temperature, EN low steers IBIAS to VSS |
| hoksa_sc | cells/hoksa_sc.spice | C_S = C_F = 4 x 250 fF MIM units, C_L 2.5 pF, S1 S2 S3 of low-threshold devices, S3 dummies |
| hoksa_clkgen | cells/hoksa_clkgen.spice | cross-coupled NOR non-overlap generator with long-channel delays, P1E lead, HOLD = P2 and not CLK |

## Results

RESULTS_TABLE

## Run it

On a fresh machine with the tools below, from the repository's root:

```
make sim      # the main job: the whole circuit at tt over the input staircase, printing the held samples
.ci/run       # the tests: installs what it uses, then runs `make check`
```

`make check` (the test command) builds the sizing tables from ngspice sweeps (`make tables`),
runs the Python tests (`make test`), runs `signoff run signoff/hoksa.toml` whole, every bench at
every corner with the planted faults, and prints signoff/pending.

RUNTIME_LINE

## Tools it needs

- `signoff`, the sign-off command of this machine: it simulates every bench of
  signoff/hoksa.toml at the corners of the locked signoff/hoksa.limits.toml and judges each row.
  Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
  all that fails stands in signoff/pending.
- ngspice 45, the sky130A kit under $PDK_ROOT, Python 3 with numpy and pytest (matplotlib for
  `make plots`), make and patch.

## Repository

cells/ one block a file; benches/ one plain ngspice deck a row, with the post scripts that read
the held samples (benches/measure.py); sizing/ gm/ID, gamma, delay and R_on sweeps and the sinh
sizing script; signoff/ the configuration, the locked limits and the pending list; tests/ the
Python tests, their cases and the planted faults; docs/ the design notes, the review table
and the plots (docs/plots.py). Built files go to build/.
