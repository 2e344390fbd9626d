# quiet-sampler

quiet-sampler sizes a sample-and-hold for the IHP SG13G2 process from its specification, writes its SPICE views, benches and klayout.db layouts, and proves the result in ngspice and in sign-off. Every device is a 3.3 V device of the kit (sg13_hv_nmos, sg13_hv_pmos, cap_cmim).

The first cell is built: miller_ota, the two-stage Miller OTA that holds the sample. Its sizes are a hand-sized first cut (doc/ota_first_cut.rst) in designs/miller_ota.toml, from which both the netlist (cells/miller_ota.spice) and the layout (quiet_sampler/layout) are generated. The other cells and most rows of the specification are not built yet; signoff/pending lists each of them with its reason.

## Set-up and use

On a fresh machine of the project's kind, from the repository's root:

```
make          # installs the Python package into .venv, writes the netlist and the layout, prints miller_ota's figures at tt
make test     # the same set-up, then the unit tests, the pending list and a whole sign-off run
```

`make characterise` prints the operating point, open-loop AC and slew of miller_ota on the schematic at every corner and crossing.

## Tools

The project needs these tools on PATH, as the machine provides them: `signoff` (the sign-off command), ngspice, KLayout, Magic and Netgen, with the IHP SG13G2 kit under `$PDK_ROOT`. Python 3.11 runs the package; pip installs its two packages (klayout and pytest) into `.venv`.

`signoff run signoff/sample_hold.toml` judges the block. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which is the case while cells and benches are still missing.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| quiet_sampler/ | the package: design files, netlists, layout generators, simulation runs |
| designs/ | sizes and connections of each cell |
| cells/ | SPICE views, generated from designs/ |
| benches/ | ngspice decks |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design-review table |
| runs/ | short reports of runs |
| tests/ | unit tests; tests/cases holds inputs we wrote, tests/fixtures files taken from elsewhere, tests/faults planted bugs |
