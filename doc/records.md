# Records

Records too long for CI run on the model (doc/model.md) with `make records` (model/records.sh;
MODEL_CONFIG names the configuration that holds the model bench, SEED the sequence's seed, JOBS the
linearity runs' cores). Every figure below is from the model unless it says transistors.

## Run of 2026-12-25

`make records MODEL_CONFIG=build/scratch/model/x.toml JOBS=3` (the model bench of doc/model.md in a
scratch configuration that includes signoff/olegrayladder.toml), seed 7, results in build/records/.
The script stopped after the linearity runs with a shell syntax error: model/records.sh had been
edited while it ran (bash reads a script as it goes). Its last three commands (records_mc.py
spread, the samples' ngspice run, records_mc.py dnl) were then run by hand, unchanged, on the same
folders; the file itself passes `bash -n`.

| step | run | what |
|---|---|---|
| model parameters | build/records/model (signoff sim, tt) | the model bench at tt: agreement 0.0052 LSB, parameters as doc/model.md's tt column |
| sequence | build/records/sequence | the stepper (rtl/ogl_stepper.sv in d_cosim) and the model, 1000 us at 2 MHz; 9 min 16 s on one core |
| linearity | build/records/linearity (signoff sim, 20 samples at tt, slow_cold, fast_hot) | the transistors' 60 mismatch runs (core extracted, bias and buffer schematic) |
| samples | build/records/samples | 1000 model samples at tt with the runs' weight spread; 28 s of ngspice |

## Code sequence (model)

measure/records_seq.py draws, with its seed, segments from 6 us to 995 us: a walk to a new target
(60 %), a direct jump (25 %) or a power-down of 1 to 6 clocks (15 %), each held until the code
should have settled and ready risen, plus 0 to 4 clocks. Inputs change mid-way between clock edges.
OUT is sampled mid-way between clock edges; wherever ready is high it must lie within 0.5 LSB of the
ideal value of the code on the pins.

| seed | walks | directs | power-downs | samples with ready high | of them beyond 0.5 LSB | largest error while ready | codes held while ready |
|---|---|---|---|---|---|---|---|
| 7 | 37 | 15 | 8 | 295 | 0 | 0.069 LSB | 42 |

The same record before the model's offset line (vos from code 0 alone, build/scratch/model/
records_pass1): 0 beyond 0.5 LSB, largest 0.083 LSB.

## DNL and INL over 1000 model samples

measure/records_mc.py fits each of the 60 transistor runs' departure from the model's tt transfer as
an offset plus one weight departure a bit (what is left is at most 0.054 LSB, at fast_hot, where the
corner's own switch terms differ from tt's), centres them on their corner's mean, and pools their
covariance. The 1000 model samples (seed 11) draw weights and offset from that covariance around
the tt parameters. Endpoint-fit DNL and INL as measure/linearity.py.

Spread of the weights (pooled, 60 runs; 1 sigma in LSB):

| w6 | w5 | w4 | w3 | w2 | w1 | w0 | offset |
|---|---|---|---|---|---|---|---|
| 0.048 | 0.022 | 0.019 | 0.011 | 0.0061 | 0.0037 | 0.0015 | 2.98 mV |

| max over the codes, LSB | model, 1000 samples (tt) | transistors, 20 runs tt | transistors, slow_cold | transistors, fast_hot |
|---|---|---|---|---|
| \|DNL\|: mean / sigma | 0.093 / 0.053 | 0.089 / 0.052 | 0.089 / 0.052 | 0.094 / 0.054 |
| \|DNL\|: 99th percentile / largest | 0.257 / 0.322 | 0.230 / 0.235 | 0.230 / 0.235 | 0.239 / 0.244 |
| \|INL\|: mean / sigma | 0.069 / 0.020 | 0.068 / 0.018 | 0.071 / 0.018 | 0.105 / 0.020 |
| \|INL\|: 99th percentile / largest | 0.133 / 0.163 | 0.116 / 0.118 | 0.119 / 0.122 | 0.157 / 0.159 |

No model sample reaches the rows' limits (DNL 0.5 LSB, INL 1 LSB); the largest DNL of 1000 is 0.32
LSB. fast_hot's INL sits higher in the transistors because of that corner's own switch terms and
buffer offset line, which the samples at tt do not carry.

## Not done

- Model samples at slow_cold and fast_hot (each corner's own parameters with the pooled spread).
- Other seeds of the sequence, a longer record, and the model's supply current in it (iddh is set
  by hand).
