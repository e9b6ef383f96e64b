# Device and cell tables

The blocks of the lane are sized from the CSV tables in `tables/`. Every table is swept in ngspice on the SKY130 models of one corner and is named `<table>_<corner>.csv`. The first line of each file marks it as generated, and the second line holds the column names. You should never edit a table by hand. Change `sweep.py` and regenerate instead.

## Regenerating

Run `make tables` from the top of the repository. It builds the model headers and then runs `sweep.py` on the typical corner, which takes well under a minute. To sweep every corner, call the script yourself:

```
python3 characterization/sweep.py --header-dir build/headers --out build/characterization \
    --corners tt,ss_hot,ss_cold,ff_hot,ff_cold
```

The decks, their logs and the raw ngspice output are kept in the `--out` folder, one subfolder per corner, so you can rerun a single deck by hand. Each deck runs alone on one thread. A deck that fails, or a value that ngspice does not print, stops the script before any table is written.

## Tables

| Table | Contents |
|---|---|
| `gmid_nfet_01v8`, `gmid_pfet_01v8`, `gmid_nfet_01v8_lvt` | ID/W, gm/ID, gds/ID, fT, gate capacitance per width and Vth against VGS, for L = 0.15, 0.18, 0.25, 0.5 and 1.0 µm at VDS = 0.6 V and 0.3 V |
| `delay_inverter` | fanout-of-4 delay and 20 to 80% edges of `sky130_fd_sc_hd__inv_1`, `inv_2` and `inv_4` |
| `delay_dfxtp` | clock-to-Q of `sky130_fd_sc_hd__dfxtp_1` into 5 fF and 20 fF |
| `delay_cml` | delay, differential swing and 20 to 80% edge of a CML buffer stage against load resistance, at 200, 400 and 800 µA tail into 20 fF |
| `passive_resistors` | ohms per square and head resistance of the high_po and xhigh_po poly resistors |
| `passive_capacitors` | capacitance per µm² of `cap_mim_m3_1` and of an nfet gate used as a MOS capacitor |

## Conditions

The transistors are 5 µm wide with one finger, and source and body are tied together. The pfet table gives magnitudes of every voltage and current. fT is gm/(2π Cgg), where Cgg includes the overlap capacitances, because BSIM4 reports them apart from its intrinsic Cgg. Vth is the model's own value at the bias of the row, so it carries the DIBL of that VDS.

Note that the kit's standard-cell netlists carry no junction areas, so the three inverter sizes give the same fanout-of-4 delay and every cell delay is somewhat optimistic. Add your wire load on top.

The CML stage is an nfet pair at L = 0.15 µm and about 20 µA/µm per side, with its tail mirrored 1:1 at L = 0.5 µm. It is driven by an identical stage. The load resistance is set for single-ended swings of 0.2 to 0.5 V, and the load resistor's length is chosen from the typical-corner sheet resistance, so at other corners the swing column shows what the resistor really gives.

For a resistor, R = head + (ohms per square) × L/W with the drawn length L and width W, fitted over L = 2, 5 and 10 µm at 0.1 V. The head term is the resistance at zero drawn length, so it also holds the difference between drawn and effective length. It comes out negative for xhigh_po, whose effective length is shorter than drawn. The MOS capacitor is 10 × 10 µm with its gate at vdd and at vdd/2, measured at 1 MHz.
