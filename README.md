# sar_adc

sar_adc is a 10-bit, 500 kS/s successive-approximation ADC hard macro in SKY130 for the housekeeping monitor of a power-management chip. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C and converts a single-ended input from 0 V to VREF (1.2 V). The input is sampled on the bottom plates of the MSB half of a split binary-weighted MIM array while the top plate is held at VCM (0.6 V), so the sampling instant is set by the top-plate reset switch. A PMOS-input preamplifier with poly loads and a StrongARM latch compare the top plate with VCM once a clock cycle, and the control logic sets one bit a cycle. A 6.5 MHz clock gives 13 cycles a conversion.

```
   VIN --[sar_sample]--+--[sar_cdac]--- top ---[sar_preamp]--[sar_latch]--+
         TG on the     |  MSB 16..1 + extra   lvt PMOS pair   StrongARM,  |
         MSB side      |  bridge, LSB 16..1   poly loads      SR latch    |
                       +--[sar_driver]-- 11 bottom plates, VREF or VSS    |
                                ^                                         v
   CLK START PD --> [sar_ctrl] SystemVerilog, reset synchroniser <---- comp
                                |
                                +--> DOUT[9:0], DONE
   PD --> [sar_bias] constant gm with start-up --> vbp (preamplifier tail)
```

Each analog block is one hand-written ngspice subcircuit under `spice/`, with the reason for each size beside the device. `spice/sar_cdac.spice` is typed out by `scripts/gen_cdac.py`. The top level `spice/sar_adc.spice` wires the blocks, the logic and one sky130_fd_sc_hd buffer on every logic input and output. The logic `rtl/sar_ctrl.sv` runs inside ngspice through d_cosim and Verilator (`spice/sar_ctrl_cosim.spice`), and the powerdown bench uses its Yosys gate netlist in the kit's cell SPICE instead, so that the logic leakage counts.

## Results

Every figure below comes from one `signoff run signoff/sar_adc.toml` on the schematic (no layout is drawn yet), at tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 125 C, low R and C). The offset row uses 30 fixed-seed mismatch samples. Rows marked pending are listed in `signoff/pending` with their reason.

| Row | Limit | Value | Worst corner | Source |
|---|---|---|---|---|
| function_tt (convert.max_error_lsb) | at most 2 LSB | 1 LSB | tt | schematic |
| conversion (convert.max_error_lsb) | at most 2 LSB | 1 LSB | every corner | schematic (the row asks for the extracted array, which is pending) |
| offset_mismatch (offset.input_offset_mv, 3 sigma of 30 samples) | within 7 mV | -4.94 mV | tt | schematic |
| offset_systematic (offset.input_offset_mv) | within 7 mV | -0.47 mV | tt | schematic |
| untrimmed offset goal | at most 7 mV | 5.41 mV | | schematic |
| wakeup (wakeup.max_error_lsb) | at most 2 LSB | 1 LSB | ff_hot | schematic |
| bias_startup (startup.ibias_ratio) | 0.95 to 1.05 | 1.000 | every corner | schematic |
| powerdown_current (powerdown.current_ua) | at most 5 uA | 0.69 uA | ff_hot | schematic, logic as gate netlist |
| active_power (power.total_uw) | at most 150 uW | 73.6 uW | tt | schematic |
| comparator_noise (noise.vin_noise_uv) | at most 270 uV | 211 uV | ff_hot | schematic, estimate from .noise |
| top_plate_low (convert.top_min_v) | at least 0 V | 0.073 V | ss_cold | schematic |
| top_plate_high (convert.top_max_v) | at most 1.62 V | 1.41 V | ss_cold | schematic |
| dnl_max, dnl_min, missing_codes | within 0.5 LSB, none missing | pending | | model, not built |
| sndr | at least 55 dB | pending | | model, not built |
| sndr_typical (stretch) | at least 58 dB | pending | | model, not built |
| model_agreement | at most 1 LSB | pending | | model, not built |
| logic_bench, logic_reset | no failure, no unknown output | pending | | not built |
| flow_setup_slack, flow_hold_slack, flow_violations | no negative slack, no violation | pending | | not built |
| logic_power (stretch) | reported | pending | | not built |

The convert bench converts eight DC inputs at the middle of codes 703, 4, 127, 256, 511, 512, 1019 and 767, back to back with START held high. At tt the inputs at codes 703, 127, 1019 and 767 read one high, at ss_cold only code 127, and at ff_hot all eight. Active power splits into 69.4 uW from VDD and 4.2 uW from VREF.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, ground |
| VIN | analog in | 0 V to VREF, single-ended |
| VREF | analog in | 1.2 V, supplies the bottom-plate drivers |
| VCM | analog in | 0.6 V, top-plate reset level and comparator reference |
| CLK | in | 6.5 MHz, 13 cycles a conversion |
| START | in | sampled on the rising CLK edge, held high for back-to-back conversions |
| PD | in | power-down, active high, resets the logic at once and releases it on the second rising CLK edge after PD falls |
| DOUT[9:0] | out | result, valid from the DONE pulse until the next DONE or until PD rises |
| DONE | out | one CLK cycle high at the end of each conversion |

## Tools and commands

The project needs ngspice 45 with d_cosim, Verilator, Yosys, Python 3 with numpy, scipy and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this project. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make all` | builds the cosimulation library and the gate netlist of sar_ctrl from source |
| `make convert` | runs one conversion bench at tt and prints the eight codes |
| `make check` | the test command: pytest, then `signoff run` on each configuration in `signoff/` |
| `python3 scripts/powerdown_probe.py RUN OUT --split --window 5u:6u` | reruns a powerdown run deck of `signoff sim` (RUN is the folder of one corner) with one supply source for each cell and block, and can list the nodes between the rails (`--nodes-at`) or start the comparator latch elsewhere (`--nodeset`) |
| `make crossings` | runs the block benches, startup and convert at the crossing corners of `corners/crossings.toml`, outside CI, and writes `doc/crossings.md` (`JOBS` sets the parallel runs) |

`.ci/run` installs what the project uses and runs `make check`, then prints `signoff/pending`.

## Documents

The design review of the plan is kept in `doc/design_review.rst`, and each design failure met on the way has a short note in `doc/notes/`. `doc/crossings.md` is the record of the last crossings run and is generated by `scripts/crossings.py`.
