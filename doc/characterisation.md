# Characterisation

`make lib` writes `build/lib/evwell_tt.lib` and `build/lib/evwell_ss.lib` with `evwell/characterise.py`. The committed copies in `lib/` are compared with them by signoff's `[[rebuilt]]` check, and signoff's logic, liberty and arcs checks simulate them again.

## Method

We simulate the netlists that `signoff extract` writes to `build/extracted/`, the same ones that signoff simulates, with the kit's `cornerMOSlv.lib` section of each corner. VNW is tied to VDD through a source of its own, so that its current counts as supply current.

| corner | section | VDD | temperature |
|---|---|---|---|
| tt | mos_tt | 1.20 V | 25 °C |
| ss | mos_ss | 1.08 V | 125 °C |

The conventions are the kit's, so our tables can be read beside `sg13g2_stdcell`:

- Delay is taken between the 50 % points of input and output. Slew is the output's 20 % to 80 % time.
- The input is a straight ramp whose 20 % to 80 % time is the index slew, so the full ramp takes the slew divided by 0.6.
- The index is the kit's seven slews (18.6 ps to 2.5074 ns) and seven loads. The loads scale with the drive as in the kit, for example 1 fF to 300 fF for ev_inv_1 and 1 fF to 1.2 pF for ev_inv_4.
- Units are ns, pF, pW and pJ.

Each arc and output edge is one ngspice process in its own folder under `build/char/<corner>/<cell>/`, and gives the delay, slew and energy tables of that edge. Its `.control` block runs the 49 points one after another with `alterparam` and `reset`, and echoes one line for each point. A failed measure, an ngspice error, a missing or unreadable point line, or a slew of zero or less stops the cell with an error, and no Liberty is written. A pool of workers, one for each core that the process may use, runs the processes.

ngspice 45 sets OpenMP to its own `num_threads` variable, which defaults to 2, and ignores `OMP_NUM_THREADS`. With eight processes on eight cores the tables then ran more than 100 times slower. Every run folder's `.spiceinit` therefore ends with `set num_threads=1`.

The other figures are:

- Leakage: an operating point for every input vector. It is the power drawn from every source, VDD, VNW and the input drivers, because gate leakage from a high input is about a quarter of ev_inv_1's leakage at tt. The output must lie within 10 % of its rail in each state, or the cell stops. `cell_leakage_power` is the largest state, where the kit gives the mean of its states.
- Pin capacitance: the charge that the input source delivers over one rising and one falling ramp at 96.6 ps, with the second load on the output, divided by VDD.
- Internal energy: the charge from VDD and VNW over the whole run times VDD, less leakage over the run, and less C·VDD² of the load on a rising output.
- Tie cells get their function and leakage. The tap and the filler get area and leakage only, with `dont_use` and `dont_touch`, and the filler is `is_filler_cell` like the kit's.

The Liberty text is rendered from `evwell/templates/liberty.lib.j2`. liberty-parser reads it back, and each cell's area and every delay and slew table must read back as written before the file is moved into place. The header states that VNW = VDD and gives the window VDD − 0.3 V to VDD + 0.3 V.

The Verilog models carry a specify path delay for each arc, taken from the tt table at 96.6 ps and the second load. An SDF written from Liberty replaces them, and `tests/test_characterise.py` keeps them equal to the committed tt table.

## Runs and time

We ran `taskset -c 0,1 make lib` on 2026-12-20 on this project's 8-core machine, restricted to 2 cores. The characteriser printed:

| cell | processes per corner | runs per corner | tt | ss |
|---|---|---|---|---|
| ev_inv_1 | 4 | 101 | 12.2 s | 12.8 s |
| ev_inv_4 | 4 | 101 | 31.5 s | 37.5 s |
| ev_buf_2 | 4 | 101 | 28.0 s | 31.5 s |
| ev_tiehi, ev_tielo, ev_tap_bias, ev_fill_1 | 1 each | 1 each | 0.2 s each | 0.1 to 0.2 s each |

In total this was 32 processes and 614 runs, with 155.2 s of ngspice time, and it finished in 77.7 s on 2 workers. That is well inside the budget of 6 minutes for both corners. On all 8 cores, the same command took 23.5 s. The files from both runs were identical.

## Against the kit

The signoff run `signoff run signoff/evwell.toml --only logic,liberty,arcs` of 2026-12-20 passed for every cell at both corners. Its 48 delay and slew items, at the points that signoff chose, matched our tables within 0.9 %.

At one grid point, input slew 96.6 ps and the second load of each table (23.4 fF for the size-1 cells, 93.6 fF for the size-4 cells), the committed `lib/` files and the kit's typical and slow Liberty give:

| corner | figure | ev_inv_1 | sg13g2_inv_1 | ratio | ev_inv_4 | sg13g2_inv_4 | ratio |
|---|---|---|---|---|---|---|---|
| tt | cell_rise | 119.9 ps | 127.4 ps | 0.94 | 115.8 ps | 126.8 ps | 0.91 |
| tt | cell_fall | 120.2 ps | 117.9 ps | 1.02 | 115.6 ps | 117.7 ps | 0.98 |
| ss | cell_rise | 166.5 ps | 172.2 ps | 0.97 | 159.8 ps | 171.1 ps | 0.93 |
| ss | cell_fall | 173.5 ps | 162.2 ps | 1.07 | 165.3 ps | 161.6 ps | 1.02 |

At tt our rising and falling delays lie within 1 % of each other, where the kit's differ by 8 %, because the sizing pulls the two edges together. At ss they differ by 4 %. The price is area and input load:

| figure, tt | ev_inv_1 | sg13g2_inv_1 | ratio |
|---|---|---|---|
| area | 10.48 µm² | 5.44 µm² | 1.93 |
| input capacitance | 3.64 fF | 2.87 fF | 1.27 |
| rise plus fall internal energy at the point above | 4.46 fJ | 3.46 fJ | 1.29 |
| leakage, mean of the two states | 52.0 pW | 63.0 pW | 0.83 |

The cell is taller than the kit's by its rings and the VNW track (`doc/template.md`).

## Not covered yet

- The index is the kit's 7 × 7 grid. Points between the kit's points, chosen where linear interpolation misses by more than 3 %, come with the trimmed views.
- Every table is at VNW = VDD. The views at VDD − 0.3 V and VDD + 0.3 V are later work, and until then `miss:review_vnw_trim` stands.
- The characteriser takes one side state per arc. A pin that reaches an output in more than one side state, as in the mux, stops it with an error until the 0.2 cells need it.
- Tie cells have no timing arc, as in the kit.
