uvtau reference manual
======================

uvtau characterises how close to the clock a flip-flop or latch of the SkyWater sky130 kit can be driven, and how fast it escapes metastability. It simulates the kit's transistor netlists of the sky130_fd_sc_hd and sky130_fd_sc_hdll libraries in ngspice, derives each figure from those runs, and writes Liberty that OpenSTA and Yosys read. The kit's shipped Liberty is read for its header, its cell names, its table indices and its ``violation_delay_degrade_pct``. Its tables are not copied, and signoff compares the written tables with them.

The flow for one library, cell and corner is:

1. The kit is read. This gives the cell's netlist, the header, table indices and ``violation_delay_degrade_pct`` of the library's shipped Liberty at that corner, and the cell's area from the LEF.
2. The model include of the corner and the cell's ngspice netlist are written under ``build/``.
3. Decks are rendered from the templates in ``decks/``. The nominal deck holds every point of the cell's delay tables and the pin charge windows, and the unseen deck one point at the centre of every table cell. Each constraint gets a search deck for every row of its table in every starting history, the points that share one push-out reference, and once its table is made, an unseen deck for every row of the centres between its points.
4. Each deck is run in ngspice unless a result with the same hash is cached.
5. The printed figures become delay and transition tables, pin capacitances and constraint tables, each constraint the largest over its starting histories, and the unseen-point checks compare every table with fresh figures at the centres.
6. A check deck at every constraint point simulates the point again at its written value, and uvtau's own checks judge the results.
7. The parts that pass are written to Liberty, one file a library, view and corner, the constraint tables are read back from the file, and the pass-fail values go to a report.
8. ``signoff run`` judges the written Liberty.

The present build completes the third of seven build steps. It covers two netlist views at tt, the plain view (the kit's own SPICE or CDL netlist) and the extracted view (the kit's layout extracted by Magic, see `Extracted view`_), with the delay and transition tables, the pin capacitance, and the setup, hold, recovery, removal and minimum pulse width tables of the cells below, the sweeps of D at the smallest slews (see `Sweeps of D`_), and tau of every storage pair by the settling-time fit and the small-signal estimate with MTBF (see `Resolution time constant`_). The later steps are described under `Parts not built yet`_, and each stands as a row of ``signoff/pending`` until it is built.

Cells and corner
----------------

The release library holds the nine cells at tt (process tt, 1.80 V, 25 C) in both views. The constraints written are those that pass uvtau's own checks and keep the library's constraint median within its view's bound against the kit (25 percent plain, 10 extracted), and the others are left out by cell and timing type (see `Leave-out`_). The table gives the plain view, and in its last column the constraints that the extracted view writes; the extracted view leaves out every other.

.. list-table::
   :header-rows: 1

   * - cell
     - Liberty group
     - arcs written
     - plain view: constraints written
     - plain view: left out
     - extracted view: constraints written
   * - sky130_fd_sc_hd__dfxtp_1
     - ff
     - CLK to Q (rising_edge)
     - none
     - setup, hold, pulse width
     - none
   * - sky130_fd_sc_hd__dfrtp_4
     - ff with clear
     - CLK to Q, RESET_B to Q (clear, Q falling only)
     - removal of RESET_B
     - setup, hold, recovery, pulse width
     - setup of D, removal of RESET_B
   * - sky130_fd_sc_hd__dfstp_2
     - ff with preset
     - CLK to Q, SET_B to Q (preset, Q rising only)
     - none
     - setup, hold, recovery, removal, pulse width
     - recovery and removal of SET_B
   * - sky130_fd_sc_hd__sdfxtp_1
     - ff with scan mux
     - CLK to Q
     - none
     - setup and hold of D, SCD and SCE, pulse width
     - setup of D, SCD and SCE
   * - sky130_fd_sc_hd__dlxtn_1
     - latch, enable low
     - GATE_N to Q (falling_edge), D to Q while transparent (combinational)
     - setup and hold of D, pulse width of GATE_N
     - none
     - setup of D, pulse width of GATE_N
   * - sky130_fd_sc_hdll__dfrtp_4
     - ff with clear
     - CLK to Q, RESET_B to Q
     - setup, hold, removal, pulse width of CLK and RESET_B
     - recovery
     - setup of D, recovery and removal of RESET_B, pulse width of CLK and RESET_B
   * - sky130_fd_sc_hdll__dfstp_2
     - ff with preset
     - CLK to Q, SET_B to Q
     - pulse width of CLK and SET_B
     - setup, hold, recovery, removal
     - removal of SET_B
   * - sky130_fd_sc_hdll__sdfxtp_1
     - ff with scan mux
     - CLK to Q
     - setup of D, SCD and SCE
     - hold, pulse width
     - none
   * - sky130_fd_sc_hdll__dlxtn_1
     - latch, enable low
     - GATE_N to Q, D to Q
     - setup and hold of D, pulse width of GATE_N
     - none
     - pulse width of GATE_N

Setup and hold are against CLK (GATE_N on the latch), and so are recovery and removal. The CI sample is hd dfxtp_1, hdll dfrtp_4 and hdll dlxtn_1, the ``[run]`` default of ``uvtau.toml``. hd dfrtp_4 left the sample because its constraints would take CI past its budget (the design review, finding 32), and for the same reason, since every point is searched in its starting histories (see `Starting histories`_), the sample searches one part of each kind and leaves the rest of its cells' constraints to the release library (``[[run.leave_out]]`` in ``uvtau.toml``): hdll dfrtp_4's hold (a flip-flop's hold, dc history) and removal (all three histories), and hdll dlxtn_1's setup (dc, transparent and clocked) and GATE_N pulse width (dc and clocked), while hdll dfrtp_4's setup and pulse widths and hdll dlxtn_1's hold are left out of it. With them, ``.ci/run`` pinned to two cores was on course for more than 60 minutes on b94db21 (731 s for ``make test``, then 1554 s for the plain sample's first searches alone, where it was stopped). The sample's first comment names the parts left to the release. The latch's setup stays because without it and its hold the sample's hdll constraints pooled at 25.8 percent against the kit in the CI run of 8c05348, over the plain view's 25. The twin check covers all five base names (dfxtp_1, dfrtp_4, dfstp_2, sdfxtp_1, dlxtn_1). The hdll library has no dfxtp_1, so hd dfxtp_1 is characterised alone.

Configuration
-------------

``uvtau.toml`` holds the kit paths and the run's settings.

.. list-table::
   :header-rows: 1

   * - table
     - content
   * - ``[models]``
     - ``combined``, the kit's combined model library
   * - ``[library.NAME]``
     - ``short``, ``netlist``, ``netlist_format`` (``spice`` or ``cdl``), ``liberty`` (a pattern with ``{corner}``), ``lef``
   * - ``[cells]``
     - ``base``, the base names that the twin check looks up
   * - ``[[corner]]``
     - ``name``, ``liberty`` (the kit's corner name), ``process``, ``vdd``, ``temp``
   * - ``[run]``
     - ``corner`` of the embedded default, ``pass_fail`` (``first`` or ``all``), the constraint points that the pass-fail method searches, ``sweep``, the cells whose D is swept (see `Sweeps of D`_), ``[run.cells]``, the cells of each view (``plain`` and ``extracted``), and ``[[run.leave_out]]``, parts that the embedded default leaves out beside those of ``[[leave_out]]`` (see `Leave-out`_)
   * - ``[release]``
     - ``corner``, ``views``, ``pass_fail`` and ``cells`` of the release library, whose every cell is characterised in every view named
   * - ``[limits]``
     - the bounds that uvtau's code applies
   * - ``[[report]]``
     - ``library``, ``view`` and the ``signoff`` configuration whose figures the kit gap report reads
   * - ``[[index_points]]``
     - points added to a kit index, keyed by ``cell``, ``pin``, ``related_pin`` and ``timing_type``, with the points in ``index_1`` and ``index_2``; with ``view``, the points serve that view alone, and without, both
   * - ``[[leave_out]]``
     - optional, a part left out of one view's written Liberty, by ``cell``, ``view`` and, for a constraint, ``timing_type``, with its ``reason``

Paths may use ``$PDK_ROOT``, and a relative path is taken from the configuration file's folder. Every kit file is checked at start. A variable that is not set, a missing key or a missing file stops the run with an error that names the key. Every ``[[index_points]]`` and ``[[leave_out]]`` entry must name a cell of a configured library and an arc or constraint that the cell has, or the run stops before it simulates.

Kit inputs
----------

.. list-table::
   :header-rows: 1

   * - input
     - sky130_fd_sc_hd
     - sky130_fd_sc_hdll
   * - netlist
     - ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice``
     - ``$PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl``
   * - Liberty
     - ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__<corner>.lib``
     - ``$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__<corner>.lib.gz``
   * - LEF
     - ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef``
     - ``$PDK_ROOT/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef``
   * - models
     - ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``
     - the same

Kit files are never copied into the repository. A corner for which its library ships no Liberty takes the header from that library's file of the same process, nearest in supply and then in temperature, and keeps the corner's supply and temperature. This matters for hdll, which ships ss only at 1.44 V.

Netlists
~~~~~~~~

Each cell's netlist is written to ``build/netlists/<cell>.sp``. The hd cell is the kit's subcircuit as it stands. Both kits give sizes in um, the models' convention (the hd netlist writes ``w=420000u``, which is 0.42).

The hdll library exists only as CDL, and the kit's CDL does not simulate. Its latch pass gates are ``nfet_01v8`` at w = 0.36 um, below the model's smallest bin, and ngspice stops with "could not find a valid modelname". Each hdll cell is therefore converted as follows.

.. list-table::
   :header-rows: 1

   * - CDL
     - ngspice netlist
   * - M element (``MI653``)
     - X element of the same name (``XI653``)
   * - model name
     - with the ``sky130_fd_pr__`` prefix
   * - ``topography``, ``area``, ``perim``
     - dropped
   * - ``nfet_01v8`` narrower than 0.42 um
     - ``special_nfet_01v8``, the device that the hd netlists use for the same pass gates
   * - ``mult``
     - set equal to ``m``

``mult`` follows ``m`` because the kit's mismatch term divides by the root of ``mult``, and the CDL writes four fingers as ``m=4 mult=1``, which would give one draw a single finger's sigma. An element that is not a MOSFET, a parameter that the sky130 FETs do not take, or an ``m`` that is not a positive whole number stops the run with the cell named. signoff's hdll configuration names these files with its ``netlist`` key, so both sides simulate the same netlist.

Extracted netlists
~~~~~~~~~~~~~~~~~~

The extracted view is the kit's layout of each cell extracted by Magic, capacitance only and with junction areas (``ad``, ``as``, ``pd``, ``ps``). ``signoff extract`` writes it to ``build/extracted/<cell>.spice``, and signoff simulates the same file under ``parasitics = "c"``. ``uvtau netlists`` runs ``signoff extract`` on every signoff configuration with ``parasitics = "c"`` for the cells that it names, each cell once, with signoff's log under ``build/extract/<configuration>/``. ``make netlists`` runs it, and ``make run``, ``make sample`` and ``make release`` run it first. A failed extraction, a missing file, or a file whose cell has no device, an element other than a sky130 device or a two-terminal capacitor, or a garbled value stops the build with the file named. A run in the extracted view includes the file as it is, and a missing file stops it with a pointer to ``uvtau netlists``.

The extraction is flat, with the schematic's port order, and names devices and inner nodes its own way: plain X7 of hd dfxtp_1 is a master nfet, and extracted X7 an output pfet (the design review, finding 26). uvtau therefore reads each view's ports from its own netlist and uses no inner node name. ``tests/test_extracted.py::test_extracted_matches_plain`` requires the extracted and plain hd dfxtp_1 to have the same ports, the same device models and the same total width per model, and ``test_extracted_fingers_of_hdll`` requires the same of hdll dfrtp_4, whose CDL writes four fingers as one ``m=4`` device and whose layout has four. The extracted netlists add 80 wiring capacitors to hd dfxtp_1, between every pair of nets that the layout couples.

Liberty header
~~~~~~~~~~~~~~

The header is read with liberty-parser from the plain or gzipped kit file. Only the text ahead of the first cell group is parsed, because liberty-parser takes about 16 s over the whole file.

.. list-table::
   :header-rows: 1

   * - attribute
     - sky130_fd_sc_hd at tt
     - sky130_fd_sc_hdll at tt
   * - ``time_unit``, ``capacitive_load_unit``, ``voltage_unit``
     - 1ns, (1, pf), 1V
     - the same
   * - ``input_threshold_pct_*``, ``output_threshold_pct_*``
     - 50
     - 50
   * - ``slew_lower_threshold_pct_*``, ``slew_upper_threshold_pct_*``
     - 20, 80
     - 20, 80
   * - ``slew_derate_from_library``
     - 1.0
     - 0.75
   * - ``nom_voltage``, ``nom_temperature``, ``nom_process``
     - 1.8, 25, 1
     - 1.8, 25, 1

The current, leakage power and pulling resistance units, ``default_operating_conditions`` with its ``operating_conditions`` group, and the ``voltage_map`` entries are read as well. A missing or unreadable file, text that is not Liberty, or an attribute that is missing, repeated or not a number stops the run with an error that names the file and the attribute.

Indices, area and twins
~~~~~~~~~~~~~~~~~~~~~~~

Each arc's slew and load index is read from the kit's table of the same arc at that corner (``cell_rise``, or ``cell_fall`` for an arc that only falls). For every delay arc built so far this is the kit's 7 by 7 grid, from 0.01 to 1.5 ns in slew. A constraint's index is read from the kit's timing group of the same pin, related pin and timing type. An arc or constraint whose kit tables disagree on their index is an error. The cell's area is the width times the height of its LEF ``SIZE``.

Points that the unseen-point checks need are added to an index from ``[[index_points]]``. An entry is keyed by cell, pin, related pin and timing type, where the pin is Q for a delay arc and the constrained pin for a constraint. The key needs all four because setup and clock to Q share the related pin CLK while their second index means data slew in one and load in the other, so a key of cell and related pin would put a data-slew point on clock to Q's load axis. An added point must lie strictly inside the kit's index and must not repeat a point of it.

``uvtau twins`` prints every base name with the libraries that hold it, where a library holds a cell when both its netlist and its Liberty do. A missing twin is printed as ``missing (sky130_fd_sc_hdll__dfxtp_1)``. A base name that no library holds stops the run. ``uvtau run`` prints the same table before it starts.

Model include
-------------

Decks use the models of ``libs.tech/combined``, which signoff also uses. The whole ``.lib ... tt`` section takes about 9 s to load, most of it in device families that no cell here uses, against 0.3 s for the include. The include is written to ``build/models/<section>.spice`` from the section's statements.

* The ``.param`` lines are kept.
* Of the ``continuous`` files, the ``parameters_*`` files, ``models_global.spice`` and ``models_fet.spice`` are kept.
* From the section's corner file, only the ``special_nfet_01v8`` and ``special_pfet_01v8_hvt`` includes are kept.

The section's other includes are dropped, and a statement that is neither ``.param`` nor an include stops the run. The include must define ``nfet_01v8``, ``pfet_01v8_hvt``, ``special_nfet_01v8`` and ``special_pfet_01v8_hvt`` (each with the ``sky130_fd_pr__`` prefix), or the run stops. The file is replaced atomically, because running decks may be reading the old one. Mismatch runs will use the corner's ``_mm`` section, which is built the same way. A test runs clock to Q of hd dfxtp_1 with the include and with the full section and requires them equal to 1e-6 relative.

Testbenches
-----------

Deck templates are plain ngspice text with ``$name`` placeholders (Python ``string.Template``).

.. list-table::
   :header-rows: 1

   * - template
     - content
   * - ``nominal.sp``
     - title line naming the measurement, the model include and netlist, ``.temp`` and the supply from the corner, the input sources, the cell, the load capacitor on Q, and one ``.control`` session
   * - ``point.ctl``
     - one transient: ``alterparam`` of the load and pulse times, ``reset``, ``tran``, the rerun, the measures and ``destroy all``
   * - ``edge.ctl``
     - the capture test and the delay and slew of one output edge
   * - ``charge.ctl``
     - the charge delivered into one input over a window
   * - ``run.ctl``
     - one constraint transient at the offset and lead held in the vectors ``at`` and ``lead``: the ``alter`` lines of the sources, its window, the rerun and the capture test at the window's end
   * - ``bisect.ctl``
     - a ``while`` loop of a fixed count of halvings over ``run.ctl``, which prints the pass end of its last interval
   * - ``push_out.ctl``
     - the delay to Q and Q's swing from its threshold to the rail, measured only after a capture
   * - ``glitch.ctl``
     - Q's extreme from the settled starting state to the window's end

Every cell gets a nominal deck and an unseen deck from these templates, and every row of a constraint or pulse-width table a search deck, an unseen deck and a check deck (see Constraints_). Each loads the models once and runs all its transients in its one control session, which sets ``num_threads=1`` and ``numdgt=15``. VPWR and VPB connect to the supply, and VGND and VNB to ground.

Stimuli
~~~~~~~

In the nominal and unseen decks every input is a PWL source with three pulses, whose times and ramp are parameters that each transient sets with ``alterparam``. Pulses that a transient does not use are placed after its end. Pulse times that do not increase are an error when the deck is rendered, and a PWL warning from ngspice fails the run.

The input ramp is a straight line whose 0 to 100 percent time is ``slew * derate / (upper - lower)``, with the slew thresholds as fractions. An hd table slew of 0.5 ns is thus a 0.833 ns ramp and an hdll one a 0.625 ns ramp. The arc's related pin gets the table slew, and every other input gets the ramp of the smallest slew in the index.

Timelines
~~~~~~~~~

After an edge that moves Q, the cell is given a settling allowance of 1 ns plus 20 ns/pF times the load, divided by the cell's drive strength (4 for dfrtp_4). In the clock-edge and latch-enable timelines, D changes 0.3 ns after the end of the preceding clock or gate ramp and is then still for 1 ns before the measured edge. A measured edge's window ends 1 ps before the next input edge.

.. list-table::
   :header-rows: 1

   * - method
     - arcs
     - sequence
   * - clock edge
     - CLK to Q
     - A clock pulse with D low stores 0. D rises and the clock rises (Q rises), then D falls and the clock rises again (Q falls). Each clock pulse is high for its ramp plus the allowance.
   * - clear
     - RESET_B to Q
     - D is raised and a clock pulse stores 1. The clock and D are set to the side state, and RESET_B then falls (Q falls) and is held low for its ramp plus the allowance.
   * - preset
     - SET_B to Q
     - A clock pulse with D low stores 0. The clock and D are set to the side state, and SET_B then falls (Q rises) and is held low for its ramp plus the allowance.
   * - latch enable
     - GATE_N to Q
     - GATE_N opens once with D low. D rises and GATE_N opens (Q rises), then D falls and GATE_N opens again (Q falls). Each opening lasts its ramp plus the allowance.
   * - latch data
     - D to Q
     - GATE_N opens and stays open. After the allowance D rises (Q rises), and after its ramp plus the allowance D falls (Q falls).

A clear or preset arc is written at its slowest side state, since its Liberty group has no ``when``. Every point is simulated at the four levels of the clock and D while the pin is asserted, and the largest delay and the largest transition of the four are written. For a side state with the clock high, the clock rises again on the stored value, 0.3 ns after the store, and D moves only after that, so neither edge moves Q, and the pin then waits a settling allowance. With one state only, hdll dfstp_2's SET_B to Q was 8.9 percent faster than signoff's run at CLK=1 and D=1 (the design review, finding 53).

Time step
~~~~~~~~~

Every transient of the nominal and unseen decks runs with a 2.5 ps maximum step. ngspice can stop a transient early with "Timestep too small" (the hdll cells did so at the earlier 2 ps step), so a transient that ends before its last reading is run once more at three quarters of the step (1.875 ps) in the same control session. The stop comes where a source's corner lands a rounding error away from a step, and the smaller step moves the steps off the corner. A second stop before the reading prints a uvtau error, and the run fails. A stop after the last reading keeps the point's figures, and the deck says so in its log, because ngspice otherwise exits 1 when the deck's last transient stopped. A test halves the maximum step on the corners and middle of hd dfxtp_1's grid, on one corner of both hdll dlxtn_1 arcs and of hdll dfrtp_4's RESET_B arc, and at the smallest load of larger slews on hd dfxtp_1 and hdll dlxtn_1, and requires that no figure moves by more than 0.25 ps. In the runs of 2026-12-20 during this build, halving 2.5 ps moved no figure of the three CI cells' whole grids by more than 0.166 ps, and halving 3 ps moved hdll dlxtn_1's fall transition at the smallest load by 0.271 ps, so 3 ps is not used. A step of 2.5 ps takes about 0.75 of the time of 2 ps.

Capture and measure failures
----------------------------

Capture is decided by a measure that cannot fail, Q's voltage at the end of the edge's window (``meas tran ... find v(q) at=...``). Q has captured when it is above 90 percent of the supply for a rising edge or below 10 percent for a falling one. Only then are the delay and slew measured and printed. An edge that does not capture prints no figures, and the run fails on them.

This order is needed because ngspice 45 prints "Error: measure ... out of interval" and exits 0 when a ``trig``/``targ`` measure finds no crossing, after which an ``if`` on that measure takes its else branch. Figures are printed with ``print`` under ``numdgt=15``, because ``echo $&x`` and ``alterparam`` keep six digits.

The log is read line by line.

.. list-table::
   :header-rows: 1

   * - log
     - result
   * - ``name = number`` for an expected figure
     - the figure
   * - a figure that is not expected, or one printed twice
     - the run fails
   * - "out of interval" from a measure listed with the deck
     - passed over
   * - any other line containing "error"
     - the run fails
   * - a PWL warning about non-increasing times
     - the run fails
   * - a non-zero exit
     - the run fails
   * - an expected figure not printed by the end
     - the run fails, naming the deck and the missing figures

No deck lists a measure that may fail, since a capture test guards every ``trig``/``targ`` measure. A figure that fails has no default.

Runs and cache
--------------

A deck's hash is the SHA-256 of the following.

* the deck text
* the path and text of each included netlist
* the model include's text, with the path, size and modification time of every file it loads
* ``$HOME/.spiceinit``, if there is one
* the output of ``ngspice -v``

In the deck text and the netlist paths, the project's own folder is replaced by ``$PROJECT``. signoff plants each fault in a copy of the project, whose decks include the copy's files by its own path, and the copy then finds in its copied cache the result of every deck that the fault leaves as it was. The ``tau_log10`` fault changes no deck, so its command takes its decks from the cache.

``build/runs/<hash>/`` holds the deck, ngspice's log and the parsed figures as ``figures.json``. A deck runs in ``build/runs/<hash>.tmp/`` as one ``ngspice -b`` process with ``OMP_NUM_THREADS=1``, and the folder is renamed only when its log passes. A failed run keeps its deck and log in the ``.tmp`` folder, is not cached, and is started afresh next time. joblib runs decks in parallel with one worker a core (``--jobs`` sets the count), and prints a line with the deck's time as each finishes.

Measurements
------------

Delay and transition
~~~~~~~~~~~~~~~~~~~~

Each arc is tabulated on the kit's index of input slew and load, so each entry can be compared with the kit's. One transient gives all edges of an arc at one point. The delay runs from the related pin's input threshold to Q's output threshold. The written transition is the measured time between Q's slew thresholds divided by the library's derate. Both are written in ns, and a delay or transition that is not positive is an error.

Pin capacitance
~~~~~~~~~~~~~~~

Each input's charge is the integral of its source current from 1 ps before each of its two edges to 0.2 ns after the edge's ramp. It is taken in the first arc's transient that pulses the pin, on the pin's pulse after the initial capture, at the arc's fourth slew and smallest load. The charge over the supply gives ``rise_capacitance`` from the edge that charges the pin and ``fall_capacitance`` from the other, and ``capacitance`` is their mean. A charge of the wrong sign is an error. A test compares hd dfxtp_1's CLK capacitance with the oxide and overlap capacitance of the gates on CLK, computed from the model bins, and requires agreement within a factor of the root of 2.

Unseen-point check
~~~~~~~~~~~~~~~~~~

The unseen deck simulates every arc at the centre of every table cell, the midpoints of neighbouring index values in both axes (6 by 6 points on a 7 by 7 table). Each of the arc's four tables is read there by bilinear interpolation, as an STA tool reads it, and compared with the fresh figure. A point passes when its error is within 5 percent of the fresh figure or 2 ps, whichever is larger (``arc_error_pct`` and ``arc_error_ps`` in ``[limits]``). For every arc the point furthest past its bound, as a share of that bound, is printed. An arc whose worst point misses is left out of the Liberty, the rest of the library is written, and ``uvtau run`` exits with 1 naming the misses, so CI fails.

Constraints
-----------

Definitions
~~~~~~~~~~~

A constraint is the offset between the 50 percent input-threshold crossings (``input_threshold_pct_rise`` and ``input_threshold_pct_fall`` of the kit's header) of the constrained pin's edge and the related pin's edge. Each timing type is signed as the kit signs it, so that a larger value is always the safer one.

.. list-table::
   :header-rows: 1

   * - timing_type
     - constrained edge
     - offset
   * - ``setup_rising``
     - D, SCD or SCE
     - from the pin's crossing to the clock's rising crossing, positive when the pin comes first
   * - ``hold_rising``
     - D, SCD or SCE
     - from the clock's rising crossing to the pin's crossing, negative when the pin may change before the clock
   * - ``recovery_rising``
     - RESET_B or SET_B released (rising)
     - from the release to the clock's rising crossing, negative when the release may follow the clock
   * - ``removal_rising``
     - RESET_B or SET_B released (rising)
     - from the clock's rising crossing to the release

On sdfxtp_1, SCD is constrained with SCE held high, so that the flip-flop captures SCD, and D with SCE held low. SCE selects between the two, so its edge changes the captured value only when D and SCD differ. A rising SCE selects SCD and a falling one D. Each point of SCE's tables is searched twice, once storing 0 and once storing 1, with D and SCD at opposite levels, and the larger value is written, since signoff's arcs check stores either level at a select pin's written value (the design review, finding 52).

The mux's unselected path keeps a level that depends on the other inputs, and in scan shift D carries functional data at either level while SCE toggles around the capture clock. Every point of D's and SCD's tables is therefore searched with the unselected data input low and high, and SCE's hold with the captured input moving before the clock edge and with SCE itself moving to select it, with both data inputs still. The largest value is written. In the release of 2026-12-21 the other states raised SCD's falling setup by 1.95 to 15.78 ps on hd in the extracted view and by up to 13.12 ps on hdll in the plain view, and D's setup by at most 0.15 ps. On hdll in the plain view SCD's hold rising storing 0 at 0.01 and 0.01 ns is -65.89 ps with D held high against -72.45 ps with D low, and SCE's hold at 0.04062 ns -59.49 ps with SCE moving against -62.53 ps with D moving (the search decks of that release). There the largest value of SCE's hold passes from SCE moving storing 0 to SCE moving storing 1 between 1 and 1.25 ns of clock slew, and the unseen points miss by 2.13 ps at 1.25 and 0.04062 ns, so that library leaves sdfxtp_1's hold out (see `Leave-out`_).

The latch's related pin is GATE_N, whose rising edge closes it. Its setup is measured against the D to Q delay with D arriving while the latch is transparent, because with D set long before the closing edge Q follows D early and the closing edge launches nothing. Setup is then the latest arrival of D before GATE_N rises at which that delay has grown by the push-out percentage. The latch's hold is the earliest change of D after GATE_N rises at which Q stays within 10 percent of its rail, which is a glitch bound.

Methods
~~~~~~~

Each constraint is found by two methods in the same deck. The pass-fail method bisects for the least offset at which Q still ends at the value of a passing run. A run passes when Q, at the end of its window, lies within 10 percent of the supply of the right rail (above 90 percent of the supply for a 1, below 10 percent for a 0). The written method is push-out or glitch bound, by timing type.

.. list-table::
   :header-rows: 1

   * - cell
     - timing_type
     - written method
   * - every flip-flop
     - ``setup_rising``, ``hold_rising``
     - push-out of clock to Q
   * - dfrtp_4, dfstp_2
     - ``recovery_rising``
     - push-out of clock to Q
   * - dfrtp_4, dfstp_2
     - ``removal_rising``
     - glitch bound
   * - dlxtn_1
     - ``setup_rising``
     - push-out of D to Q
   * - dlxtn_1
     - ``hold_rising``
     - glitch bound

The push-out method finds the offset at which the delay to Q has grown over its reference by the kit's ``violation_delay_degrade_pct``, read from the kit's timing group of the same cell, pin, related pin and timing type (10 percent in both tt libraries), which is also the paper's characterisation point ("Metastability in clock-domain crossings", section 2.2). The reference is the delay with the constrained edge 2 ns from the clock edge. A run passes when Q captures and its delay is at most the reference times 1 + ``violation_delay_degrade_pct`` / 100. The delay runs from the clock's 50 percent crossing (D's on the latch) to Q's 50 percent crossing, and is measured only after a capture. A kit group without the attribute, or with two values of it, stops the run.

The glitch method finds the earliest offset at which Q stays within 10 percent of the supply of its rail from the settled starting state to the end of the window. Removal has no push-out reference, because when removal is met the clock edge finds the cell still cleared and Q never moves. The latch's hold has none for the same reason.

The written method gives the value in the Liberty file, and the pass-fail value is reported beside it (see `Pass-fail report`_).

Search
~~~~~~

Each search bisects the offset inside the control session, as a ``while`` loop with a fixed count of halvings, so that no search is bounded by time. One deck (``decks/search.ctl`` for each point and method) searches one row of a table: the points of one edge, stored level and starting history (see `Starting histories`_) that share one push-out reference, in order along the other slew. On a flip-flop a row is one clock slew, taken in order of data slew, because the reference clock to Q does not depend on D's slew. On the latch a row is one D slew, taken in order of GATE_N slew, because the reference is D to Q. The reference run is made once, with the row's first point, and its delay sets the limit and the push-out window of every later run of the row. Recovery is the exception: the released pin's slew moves the reference (by 1.75 ps along a row of the extracted hdll dfrtp_4, which moved a 10 percent value by 8.7 ps), so each recovery point runs its own reference before its search, in the search, unseen and check decks alike.

The first point of a row searches the full bracket, from -1 to 1 ns for setup, hold and recovery, and from -0.5 to 1.5 ns for removal, which is met well after the clock edge. The recovery and removal brackets span the clock edge, because recovery is negative on dfrtp_4 and a bracket wholly before the clock would have ends that agree. Each later point searches 32 ps either side of the value that the row's previous two points extrapolate to along the slew (the previous value after the first point), kept inside the full bracket, with five halvings fewer, which ends at the same resolution (2 ns over 2^16 and 64 ps over 2^11 are both 0.03 ps). Where both ends of that narrow bracket give the same verdict, the point is searched again from the full bracket with the full count, so that the count of every search is fixed by its brackets. The stimulus of a point is laid out for the full bracket whichever bracket searches it, so a value never depends on the bracket that found it (see Stimulus_).

Both ends of a bracket are simulated before the bisection. At the first point of a row, where pass-fail and push-out both start from the full bracket, pass-fail takes its ends' verdicts from the push-out runs. The pass end must pass and the fail end must fail by each method that the deck searches from a full bracket. Otherwise the deck prints ``uvtau: error:``, the search's name and one of the messages below, and the run fails on it. Its text and log stay in its ``.tmp`` folder, and nothing is cached.

.. list-table::
   :header-rows: 1

   * - case
     - error
   * - the reference run does not capture
     - the reference at 2 ns does not store
   * - the written method's ends agree
     - the push_out bracket from -1 to 1 ns does not change verdict
   * - the pass-fail ends agree
     - the pass-fail bracket from -1 to 1 ns does not change verdict

A glitch bound's message says glitch in place of push_out, and removal's messages give its own bracket. A search is named by its constrained pin, timing type, edge, related pin and the two slews, for example ``D setup_rising rise against CLK at 0.01 and 0.01 ns`` (the related pin's slew first), and a deck by its row, for example ``D setup_rising rise against CLK at CLK slew 0.01 ns, 8 points``. A figure that a row deck leaves unprinted fails the run with the figure's name and its point's.

.. list-table::
   :header-rows: 1

   * - method
     - halvings from the full bracket
     - resolution from a 2 ns bracket
     - halvings from a narrow bracket
   * - push-out
     - 16
     - 0.031 ps
     - 11
   * - pass-fail
     - 12
     - 0.49 ps
     - 7
   * - glitch bound
     - 12
     - 0.49 ps
     - 7

The push-out check requires the ratio of delay to reference within 0.01 of its target, and near the cell's balance point that ratio grows by up to 0.05 a picosecond of offset. In the runs of 2026-12-19 during this build, a push-out search of 12 halvings ended at 1.077 to 1.090 times the reference at eight points of three arcs at the smallest slews of hd dfxtp_1, which the check rejects. The push-out search therefore halves 16 times. Pass-fail and glitch values are checked 1 ps either side, which 12 halvings resolve. A bisection keeps the pass end of its last interval, so a value lies on the safe side of the boundary by at most one step.

The push-out method begins with the reference run, at an offset of 2 ns with the full settling window. Its delay is printed as the reference of the row's first point.

Stimulus
~~~~~~~~

A search deck drives each input with one PWL source. The edges that set the starting state are sharp, with the ramp of the smallest slew of the cell's delay index, and only the clock edge and the moving edge have the table's slews. The offset and a lead are parameters of the PWL times in the netlist. Each run moves the late corners with ``alter @v<pin>[pwl]``, which takes effect without the ``reset`` that ``alterparam`` needs, because a reset loads the models again and costs more than the transient. ``alter`` passes its values through six digits, so a corner lands within 5 fs of its time. START (0.3 ns) and GAP (0.1 ns) space the starting edges, and the ready time is the time at which the starting state has settled.

.. list-table::
   :header-rows: 1

   * - timing types
     - starting sequence
   * - flip-flop setup
     - The inputs that must start high rise together at 0.1 ns (D if Q is to start at 1, SCE for SCD's searches, the unselected data input where it is searched high, and for SCE's the selected inputs' levels), and the clock pulse starts GAP after their ramps, or at 0.1 ns if none moves. The clock rises, falls START after its rise has ended, and the state is ready GAP after the fall.
   * - flip-flop hold
     - As for setup, and the captured input (D or SCD, or for SCE the input selected before its edge) then moves to the value that the clock edge is to store. In SCE's other state the data inputs hold their levels from the start and SCE moves instead, to select the input that holds the value to store. The state is ready at the end of its ramp.
   * - recovery and removal
     - On dfrtp_4 D rises at 0.1 ns, and on dfstp_2 it stays low, so that the clock would store the opposite of the forced value. RESET_B or SET_B is asserted START after that. The state is ready 1 ns (``ASSERTED``) after its ramp for recovery, and a settling allowance after it for removal, so the pin is held asserted at least 1 ns before its release.
   * - latch setup and hold
     - If Q is to start at 1, D rises at 0.1 ns and GATE_N falls GAP after D's ramp, and otherwise at 0.1 ns, which opens the latch. The state is ready 1 ns (``ASSERTED``) after GATE_N's ramp for setup, and a settling allowance after it for hold, so the latch is open at least 1 ns before the constrained edge can come.

RESET_B follows D by START because a reset asserted sooner finds the master still moving and freezes an inner node half way. In the runs of 2026-12-19 during this build, the reset asserted 0.1 ns after D's edge made removal 3.4 ps optimistic against an independent deck, and 0.3 ns cured it. A glitch bound watches Q from the ready time, so its starting state waits a full settling allowance for Q to reach its rail.

The clock edge and the moving edge are placed so that at zero offset their crossings coincide, one lead after the ready time. The moving edge is then shifted by the offset, earlier for setup and recovery and later for hold and removal. The lead is the least that keeps every run's edges after the ready time. For setup and recovery it is the larger of the clock ramp's time to its crossing and the bracket's pass end plus the moving ramp's time to its crossing, so that the moving edge starts at the ready time at the pass end. For hold and removal the fail end puts the moving edge before the clock, and the lead keeps it GAP after the ready time, so that the stored value has been held that long first. Setup is thus searched with D held to the end of the run, and a flip-flop's hold with D settled at least GAP plus 1 ns before the clock edge. The reference run of setup and recovery has a lead of its own, found the same way with 2 ns in place of the pass end. Edges of one source that overlap, or a moving edge that starts before the ready time, stop the run when the deck is rendered.

Starting histories
~~~~~~~~~~~~~~~~~~

A Liberty constraint has no ``when``, so its value must hold in every state that the cell meets in use. Each point is therefore searched in more than one starting history, and the largest value over them is written. The dc history is the sequence above, run from ngspice's dc operating point. There a node that floats in one clock phase holds the level that the operating point solved for, which the cell never has again once it has been clocked. On dlxtn_1 such a node is the stack node of the feedback between the pfets gated by the internal clock and by the inverted gate, which floats while the latch is transparent, so a real closing leaves it at another level than the operating point. Another node of the latch's input stack, between the pfets gated by the inverted D and by the internal clock (net53 of the hdll netlist), is pulled toward the storage node through a pfet while the latch is transparent on D low. It creeps down for microseconds, so the longer the latch has stood open, the more setup rising D needs. At the dc operating point with the latch transparent it rests at the level that a long transparency tends to. The other histories run the cell in ordinary operation first.

.. list-table::
   :header-rows: 1

   * - history
     - parts
     - before the measured edges
   * - dc
     - every constraint and pulse width
     - the starting sequence of the tables above and under `Minimum pulse width`_
   * - clocked
     - every constraint and pulse width but a flip-flop's hold
     - The same sequence, with one full clock cycle inserted after the first data edges and before the sequence's own clock pulse, latch opening or asynchronous assertion. The clock is high and then low for a settling allowance each, and the latch open and then closed, so the cell stores the value held before the measured edge once more, or on recovery and removal the value that D presents before the pin is asserted.
   * - transparent
     - the latch's setup and hold
     - The latch stands transparent on the value held before the measured edge from the dc operating point on, closes for a settling allowance and opens again, and then waits as in the dc sequence before the measured edges can come.
   * - running
     - recovery and removal
     - The dc sequence, with one full clock cycle START after the pin is asserted, high and low for a settling allowance each, and the pin then held ``ASSERTED`` (removal a settling allowance) before the measured edges can come.

A flip-flop's hold is searched in the dc history alone. Its sequence already stores the held value with a full clock cycle, and in the probes of 2026-12-21 a settled cycle ahead of it moved hold by -0.09 to +0.09 ps at 160 points of hd dfxtp_1 and hdll dfrtp_4 in both views and hdll sdfxtp_1 in the plain view, less than the 0.25 ps that the maximum step may move a figure, where it moved setup by up to 1.65 ps (hdll sdfxtp_1 SCD falling, plain view).

Each history searches rows of its own, with its own push-out reference, since the history moves the reference too (clock to Q after a long CLK pulse on the extracted hdll dfrtp_4 at 0.01 ns was 395.8 ps in the dc sequence and 414.7 ps after a settled cycle, in the release of 2026-12-21). Decks, labels and figure names of the clocked, running and transparent histories carry ``k``, ``r`` and ``t`` after the edge, and search names say "after a clock cycle", "with the clock running" and "after standing transparent". In the release rebuilt on 2026-12-21 (``uvtau run --release`` with the decks of c0dfa38), against the release of 2026-12-20 searched in the dc history alone, the written values rose most on the parts that the dc history had left optimistic: hdll dfrtp_4's RESET_B recovery in the extracted view by up to 47.2 ps (at 0.01 and 0.01 ns from -234.56 to -197.08 ps, with the clock running), hd dfstp_2's SET_B recovery in the extracted view by 3.3 to 10.1 ps, and the latch's setup of rising D by 3.9 to 4.8 ps (hd, plain view), 9.6 to 12.0 ps (hd, extracted view) and 4.2 to 5.2 ps (hdll, plain view; the hdll extracted setup is left out). A flip-flop's setup of D rose by at most 0.9 ps, and the scan flip-flop's falling setup of SCD and SCE by up to 2.0 and 1.3 ps. No written value fell, and every other table moved by less than 1 ps. The transparent history came with the release rebuilt later that day with the decks of dcc3f8f, against which the latch's setup rose by 0.79 to 1.86 ps on rising D and 0.55 to 3.40 ps on falling D (hd, plain view), 1.55 to 3.03 and 0.95 to 3.04 ps (hd, extracted view), and 0.98 to 1.92 and 0.55 to 2.88 ps (hdll, plain view), while no other table moved. Read between points, the hdll plain setup of rising D went from 97.83 to 99.51 ps at 1.4 and 1.0 ns, and from 101.29 to 102.96 ps at 1.25 and 1.0 ns. ``tests/test_history.py`` runs ten points of the committed release libraries (hdll dfrtp_4's RESET_B and hd dfstp_2's SET_B recovery, dlxtn_1's setup of rising D in three library views, and hdll dfrtp_4's high CLK pulse) in ordinary operation (recovery with a clock cycle of 1 ns high while the pin is held, the latch after a real closing and opening, the pulse after a 1 ns clock pulse and D settled 1.5 ns ahead), and also in the dc sequence, with Q loaded by 0.5 fF. The latch's points are run a third time after standing transparent on D low since the operating point, closed for 1 ns and opened 1 ns before D can move. At the edge that the specification's bound allows (5 percent or 2 ps on the unsafe side of the written value) the cell must store with at most the 10 percent push-out against its reference.

Windows
~~~~~~~

Each run reads Q at the end of its own window and stops 0.01 ns later. A run that ngspice stops before the read time is run once more at three quarters of the step, and one that stops before it again fails the deck with a uvtau error. A run that ngspice stops after the read time keeps its figures and clears ngspice's ``sim_status``, because ngspice 45 exits 1 whenever a deck's last transient stopped, even at its stop time (the extracted hdll dfrtp_4's setup at 0.01 and 0.07125 ns, the design review, finding 58). Every stop must be answered so in the log, or the run fails. The settling allowance is the delay decks' (1 ns plus 20 ns/pF times the load, divided by the drive strength).

.. list-table::
   :header-rows: 1

   * - run
     - the window ends
   * - reference, and pass-fail of setup, hold and recovery
     - a settling allowance after the end of the clock ramp
   * - glitch bound, and pass-fail of removal and the latch's hold
     - at the later of that and a settling allowance after the end of the moving ramp
   * - push-out, once the reference is known
     - 1.1 times the reference plus twice the reference's swing from threshold to rail, after the clock's crossing, or after the later of the clock's and D's crossings on the latch

The swing is the reference run's time from Q's 50 percent crossing to within 10 percent of its rail. A capture at the push-out limit has reached its rail by the end of such a window, so that push-out runs need not wait for a full settling allowance. The glitch window reaches past the moving edge because at the pass end of a removal bracket the release comes 1.5 ns after the clock, later than the clock's settling, and a glitch caused by the release itself would otherwise be missed.

Time step and load
~~~~~~~~~~~~~~~~~~

Search and check transients run with a 5 ps maximum step, and one that stops before Q is read is run once more at three quarters of it (3.75 ps), as in the delay decks. The step is the largest that its halving test allows. ``tests/test_searches.py::test_maximum_step`` halves the step at six points (hd dfxtp_1 setup rise at the smallest slews with pass-fail, hd dfxtp_1 hold fall at 1.5 ns, hdll dfrtp_4 recovery at 0.5 ns, hdll dlxtn_1 hold rise at 0.01 and 0.5 ns, hdll dfrtp_4 hold fall at 0.01 and 0.5 ns and setup fall at 0.255 and 0.01 ns), and requires every value to move by at most 0.25 ps, plus one bisection step for pass-fail and glitch values, since a bisection returns the pass end of its last step. In the runs of 2026-12-20 during this build, halving 5 ps moved hdll dfrtp_4's setup fall at 0.255 and 0.01 ns and its hold fall at 0.01 and 0.5 ns by 0.244 ps, the most of any figure. Halving 6 ps moved that hold by 0.275 ps and halving 7 ps that setup by 0.610 ps, although both passed at the first four points, so the larger steps are not used.

Q is loaded with the smallest load of the cell's first delay table (clock to Q's on the flip-flops, GATE_N to Q's on the latch).

Pass-fail points
~~~~~~~~~~~~~~~~

The pass-fail method runs at the first point of each table (the smallest slews of both pins) when ``[run] pass_fail`` is ``first``, which is the CI sample's setting, and at every point when it is ``all``, as it is for the release library. ``uvtau run --pass-fail`` overrides the setting. The centres of the unseen-point check are searched by the written method alone.

Constraint tables
~~~~~~~~~~~~~~~~~

Each table is on the kit's index of the same timing group, index_1 the related pin's slew and index_2 the constrained pin's slew, with the points of its ``[[index_points]]`` entry. In the runs of 2026-12-19 during this build, the kit's grid missed between points first along the data slew (hd dfxtp_1 setup rise, 9.28 ps or 13.67 percent at 1 and 0.255 ns) and, once a data-slew point was added, along the clock slew too (14.63 ps at 0.255 and 0.3775 ns), so points are added on both axes. ``rise_constraint`` holds the values for a rising edge of the constrained pin and ``fall_constraint`` for a falling one. Recovery and removal have ``rise_constraint`` only, for the release of RESET_B or SET_B.

.. list-table::
   :header-rows: 1

   * - Liberty
     - written
   * - ``timing`` group
     - in the constrained pin's group (D, SCD, SCE, RESET_B or SET_B), with ``related_pin`` and ``timing_type``
   * - ``violation_delay_degrade_pct``
     - the kit's value, in push-out groups only, with ``define (violation_delay_degrade_pct, timing, float)`` in the library when any group has it
   * - ``rise_constraint``, ``fall_constraint``
     - over ``constraint_template_RxC``, each table with its own ``index_1`` and ``index_2``
   * - ``lu_table_template``
     - ``constraint_template_RxC`` for each table shape, with ``variable_1`` ``related_pin_transition`` and ``variable_2`` ``constrained_pin_transition``

Constraint checks
~~~~~~~~~~~~~~~~~

Once the tables are made, a check deck for every row of every table simulates each point's written value as the Liberty file gives it back. It is rendered from the searches themselves, with the same sources, leads, step and load, and the row's one push-out reference, simulated with its first point, serves every point of the row as it served the search. Every starting history and stored level of a point is simulated at the written value. The one whose own value was written must meet the checks below, and every other must capture with a delay of at most 1.11 times its reference, or keep Q within 10 percent of its rail for a glitch bound, since the written value lies on its safe side. The unseen searches run in the same second set of decks as the checks.

An unseen search starts from the written table read at its centre, plus and minus twice the bound there (5 percent or 2 ps, the larger), kept inside the full bracket, with the halvings that reach at least the full search's resolution (9 halvings for push-out on an 8 ps window, 5 for a glitch bound). Its ends are simulated first. Where they agree, the fresh value lies outside the window, the deck prints the point as outside (-1 below, 1 above) with the window's end as its value, and the check counts a miss whose error is larger than the one printed, because the error is then more than twice the bound. Each starting history and stored level is searched at every centre, and the largest is compared, so a centre is outside where any of them lies above its window or all lie below it.

.. list-table::
   :header-rows: 1

   * - check
     - simulated
     - passes when
   * - push-out
     - the reference at 2 ns and the written value, both with the full settling window
     - Q captures at the written value, with a delay 1 + ``violation_delay_degrade_pct`` / 100 times the reference (1.10) within 0.01
   * - glitch bound
     - the written value and 1 ps earlier, in the glitch window
     - Q stays within 10 percent of its rail at the written value and leaves it 1 ps earlier
   * - pass-fail, at the points that have it
     - 1 ps either side of the pass-fail value, in the pass-fail window
     - Q ends at the right value on the safe side and not on the other
   * - unseen points
     - a fresh search by the written method at the centre of every table cell, in a window about the written value
     - the table, read there by bilinear interpolation, lies within 5 percent of the fresh value or 2 ps, whichever is larger, and the fresh value lies inside its window

A constraint that misses any of these checks is left out of the Liberty by cell and timing type, and the cell keeps its delay arcs and other constraints. Each miss is printed with the constraint or search that it concerns, the Liberty files and the pass-fail report are written with the rest, nothing is copied under ``lib/`` or ``reports/``, and ``uvtau run`` exits with 1. Every written library is read back with liberty-parser, and each constraint table must equal, entry for entry, the values that the checks simulated, or the run stops.

Pass-fail report
~~~~~~~~~~~~~~~~

``uvtau run`` writes ``build/reports/pass_fail_<view>_<corner>.md``, a table of every point searched by pass-fail, with the cell, pins, timing type, table, both slews, the pass-fail value, the written value and the written method, and a row for each starting history, named after the timing type. ``uvtau run --reports reports`` (``make sample``) copies it into ``reports/``.

Sweeps of D
~~~~~~~~~~~

The embedded default sweeps D of the cells that ``sweep`` in ``[run]`` names (hd dfxtp_1), in each view whose cells hold them, while ``uvtau run --release`` and a run with ``--cells`` sweep every cell that they run. A name in ``sweep`` that no view of ``[run.cells]`` holds stops the run before it simulates. A cell is swept at the smallest slews of its setup table (0.01 ns on the clock and on D in both tt libraries), on both edges of D. Each sweep starts from the figures of the setup search at that point by both methods, in the clocked history (see `Starting histories`_), so that the curves show the cell in ordinary operation. That point is the first of its row in the run's own search deck, which searches it from the full bracket with pass-fail, so the sweeps take its figures from the run, and a run that leaves setup out (hd dfxtp_1) searches it for the sweeps alone in a deck of that one point. Each cell and edge then gets a clock-to-Q deck and, on the flip-flops, a trade-off deck, each with its transients in one control session. ``uvtau run --no-sweeps`` skips the sweeps.

The clock-to-Q deck runs the setup search's own transient, with its windows and leads, at offsets from 2 ns down to the pass-fail setup. The offsets are looped over as a vector in a ``while`` loop, and each delay is printed with its capture verdict after the loop. Capture is read from Q at the end of the window and the delay is measured only after a capture, as in the searches. Every offset must capture, or the run fails. Twenty offsets are spaced geometrically in their distance from the pass-fail setup, from 2 ns down to 0.25 ps from it, so that the steep end is dense. The pass-fail setup itself is added, and so are points 1 and 2 ps either side of the written 10 percent setup but none on it, so that the curve's crossing of 1.10 times its value at 2 ns is an interpolation that can be compared with the search. The crossing is interpolated linearly between the largest offset whose delay lies above the limit and the next larger offset. On the latch the delay is D to Q, as in its setup search, and the latch has no trade-off, since its hold is a glitch bound.

Setup, hold and minimum pulse width describe one limit on the width of a data pulse ("Metastability in clock-domain crossings", section 2.1). The trade-off deck searches hold at ten setups, the pass-fail setup and nine more spaced geometrically in their distance from it, from 1 ps to 2 ns. D moves to the value to be captured at the setup ahead of the clock edge and back at the hold after it, so D rise in the files is paired with a falling hold edge and D fall with a rising one.

.. list-table::
   :header-rows: 1

   * - hold
     - definition
     - exists
   * - pass-fail
     - the earliest return of D at which Q still keeps the captured value at the end of the window
     - at every setup from the pass-fail setup on
   * - 10 percent push-out
     - the earliest return of D at which clock to Q stays within the kit's push-out of the reference, whose setup and hold are both 2 ns
     - at setups past the written 10 percent setup, and blank in the files at the others

Each hold is bracketed from the narrowest D pulse, whose return ramp starts 1 ps after its setup ramp ends, or from -1 ns if that is later, up to 1 ns. The bracket's ends are simulated by each method and must disagree, or the deck prints ``uvtau: error:`` with the search's name and setup and the run fails. The bisections halve 12 times for pass-fail and 16 times for push-out, as the constraint searches do. At 2 ns of setup the trade-off shares the hold search's bracket, so its pass-fail hold equals the hold search's, while its 10 percent hold differs slightly because the hold search holds D from the starting state.

.. list-table::
   :header-rows: 1

   * - file
     - columns
   * - ``build/reports/clock_to_q_<cell>_<view>_<corner>.csv``
     - ``d_edge``, ``offset_ps`` (D's crossing ahead of the clock's), ``clock_to_q_ps`` (``d_to_q_ps`` on the latch) and its ratio to the value at 2 ns
   * - ``build/reports/tradeoff_<cell>_<view>_<corner>.csv``
     - ``setup_d_edge``, ``hold_d_edge``, ``setup_ps``, ``hold_pass_fail_ps`` and ``hold_10_percent_ps``
   * - ``build/reports/clock_to_q_<cell>_<view>_<corner>.png``, ``tradeoff_<cell>_<view>_<corner>.png``
     - the same curves, with the pass-fail and written 10 percent setups marked, titled with the cell, corner, view and slews

The run prints, for each cell and edge, the curve's 10 percent point beside the written setup, and ``tests/test_sweeps.py`` requires the two within 0.5 ps on both edges of hd dfxtp_1. The comparison does not gate the run. The committed plots of hd dfxtp_1 and their figures are in ``reports/sweeps.md``.

A cell costs the curve's 25 or so transients and about 250 to 270 for the trade-off on each edge (one reference, 14 transients a setup for pass-fail and 18 more for push-out), and the 31 of its setup search where the run has not searched that point.

Leave-out
~~~~~~~~~

A ``[[leave_out]]`` entry leaves out a whole cell, or with a ``timing_type`` one of its constraints, from one view's Liberty, and gives the view and the reason. The views have their own entries, because a part that misses the kit in the plain view may pass in the extracted one. A constraint left out is not searched, since it cannot enter the Liberty, and the cell keeps its delay arcs and other constraints in the file. A cell left out whole is still simulated for its delays and is missing from its library's file. A ``[[run.leave_out]]`` entry, of the same form, serves the embedded default alone (``uvtau run`` with neither ``--cells``, ``--release`` nor ``--probe``), which is the CI sample. The rule is applied to each library's pooled constraint median against the kit, in each view. While it is over its bound (25 percent for the plain view, 10 for the extracted view), the part with the largest median error is left out, equal medians going by cell and then by timing type. The parts that the rule names are entered in ``[[leave_out]]`` with their medians and stand on the pending list with their errors.

The medians come from a probe. ``uvtau run --probe`` searches every part, the left-out ones too, and writes every table to ``build/probe/<library>/<view>/<corner>.lib``, also those whose own checks missed, with a first comment that says so. It is never copied over the committed sample. ``signoff run signoff/hd.toml -D libdir=probe --only reference,goals`` (and the same for hdll) judges that file against the kit, and ``uvtau report --libdir probe --run NAME`` writes the kit gap report from it. To measure a left-out part again, the same three steps are run.

The rule is applied to the release library, whose probe of 2026-12-20 with the decks of 20cef0e pooled hd's constraints at 34.6 percent and hdll's at 29.4 percent. It leaves out fifteen hd parts, hd dfxtp_1's three among them, which brings the rest to 22.2 percent, and six hdll parts, which bring the rest to 24.7 percent. ``reports/kit_gap.md`` lists them in order with their medians. Recovery is the worst kind in both libraries (109.9 percent on hd dfrtp_4, 102.0 on hdll dfrtp_4), and dfstp_2's constraints follow. The leave-out entries apply to every run, so the CI sample's hd library holds no constraint and ``signoff/hd.toml`` carries no constraint goal, while its hdll library holds hdll dfrtp_4's hold and removal and hdll dlxtn_1's setup and pulse width (the rest left to the release by ``[[run.leave_out]]``), which pool at 19.1 percent in CI (signoff 1.6c on the committed sample).

The release rebuilt on 2026-12-21 in its starting histories (see `Starting histories`_) searched the parts that these entries let in. One more part is left out on its own check: hdll sdfxtp_1's hold in the plain view, whose unseen points miss on SCE once SCE's hold is searched with SCE moving (see `Definitions`_), and which two added index points did not mend. Judged by signoff 1.6c with ``--only reference,goals``, the rest pool at 21.7 percent for hd and 23.1 percent for hdll in the plain view, and at 9.0 and 8.2 percent in the extracted view, all within their bounds, so the rule leaves out no further part. The left-out parts were not probed again in the starting histories: their medians, here, in ``reports/kit_gap.md`` and on the pending list, are those of the dc sequence alone in the probe of 2026-12-20.

Fault and the check command
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fault ``push_out_one_percent`` (``tests/faults/push_out_one_percent.patch``) makes the push-out search stop where the delay has grown by 1 percent. It runs once in each view, in the CI sample's configuration of that view. The ``[[fault]]`` entries of ``signoff/hd.toml`` and ``signoff/hd_extracted.toml`` plant it in a copy and run ``uvtau check`` on setup rise at the smallest slews of hd dfxtp_1, the second with ``--view extracted``, so that only that point's decks run again. Every other configuration would run the same command alike, and the command writes no Liberty, so none of their libraries would be rebuilt by it. They carry no ``[[fault]]`` entry and name the configuration of their view in a comment. The push-out check computes its target from the kit's percentage with its own code, not the search's, and must miss with the arc named (``push-out check MISS: sky130_fd_sc_hd__dfxtp_1 D setup_rising rise against CLK at 0.01 and 0.01 ns``).

``uvtau check --cell CELL --timing-type TYPE`` searches one point of one table by both methods, runs that point's own checks and prints each verdict. ``--point ROW COLUMN`` picks the point (``0 0``, the smallest slews, by default) and ``--edge`` one edge (both by default). It writes no Liberty. It exits with 1 when a check misses, and with 2 on a kit or configuration error.

Minimum pulse width
-------------------

Each pin's pulse is shrunk by the same two methods as a constraint. The pass-fail width is the shortest pulse after which Q still holds the value that the pulse stores at the end of the window. The 10 percent width is the shortest at which Q also holds it with a delay no longer than 1 + ``violation_delay_degrade_pct`` / 100 times the delay after a long pulse. The width runs from the pin's first input-threshold crossing to its second, at the header's ``input_threshold_pct_rise`` and ``_fall``. The written value is the larger of the 10 percent width and the pin's full-swing ramp, ``slew * derate / (upper - lower)``, because a pulse shorter than its ramp never reaches the rail and its width says nothing about the stored state.

RESET_B and SET_B are written by pass-fail instead, floored the same way. Their pulse pulls Q to its rail at the same delay at every width that stores, and a pulse too short lets Q return after the release, so the delay never grows and the 10 percent width does not exist (on hdll dfrtp_4 the 10 percent search ended where the check found 1.000 to 1.075 times the reference, the design review, finding 49). Their pass-fail width is searched at every point, also in CI, and their 10 percent search still runs and is reported.

.. list-table::
   :header-rows: 1

   * - pulse
     - table
     - starting sequence
     - delay to Q from
   * - CLK high, every flip-flop
     - ``rise_constraint``
     - D holds the other value and a clock pulse stores it. D changes GAP after the clock's fall and is still for START (0.3 ns) before the pulse.
     - the pulse's rise
   * - CLK low, every flip-flop
     - ``fall_constraint``
     - D holds the other value and the clock rises to store it. D changes START after the clock's rise, while the clock is high, and is still for START before the pulse.
     - the pulse's rise, which captures
   * - RESET_B or SET_B low
     - ``fall_constraint``
     - D takes the other value and a clock pulse stores it. The pin's pulse starts START after the clock's fall.
     - the pulse's fall
   * - GATE_N low, the latch
     - ``fall_constraint``
     - D holds the other value, and the latch opens for 1 ns (``ASSERTED``) and closes to store it. D changes GAP after it closes and is still for START before the pulse.
     - the pulse's fall

A clock or gate pulse is searched storing 1 and storing 0, and the longer width of the two is written, because one value alone misses the other. On hd dfxtp_1 at 0.01 ns the high pulse needs 97 ps to store 1 and 53 ps to store 0, and the low pulse 93 ps and 129 ps. An asynchronous pin stores the value that it forces. Every pulse is also searched in the dc and clocked histories (see `Starting histories`_), the clocked one with a full clock cycle (an opening and closing of the latch) of a settling allowance a phase after D's first edge, and the longest width over the values and histories is written. In the dc sequence the measured high pulse comes about 0.4 ns after the short clock pulse that set the starting state, before the cell has settled. That state left the extracted hdll dfrtp_4's high CLK pulse storing 1 optimistic: at 0.01 ns it needs 198.12 ps in the dc sequence and 211.73 ps after a settled cycle, which the release of 2026-12-21 writes (pass-fail 186.46 and 200.78 ps). Every other written width of that release moved by less than 1 ps against the release of 2026-12-20. The report names the value and history that set each written width.

Pulse shape
~~~~~~~~~~~

Both ramps of a pulse keep the table's slope. A pulse of width w and ramp r whose thresholds lie at shares c1 and c2 of the supply from its base level turns at a swing of x = ((w - 1 fs) / r + c1 + c2) / 2 of the supply, if that is below 1, and stays there for 1 fs. A longer pulse reaches the rail and stays there for w - (2 - c1 - c2) r. The two forms meet at the full-swing width (2 - c1 - c2) r + 1 fs. Every pulse has the same seven corners, since neither ``alterparam`` nor ``alter`` may change the number of PWL points, and a top of zero length would make ngspice warn of non-increasing times, which fails the run.

Each run sets the corners of the pulsed pin with ``alter @v<pin>[pwl] = p_<pin>``, from a control-language vector whose fixed corners are written once and whose apex, top and end are computed from the width in the vector ``at``. A vector keeps its doubles, where a list in brackets built from ``$&`` passes through six digits and would merge the 1 fs top with its apex above 1 ns. A test evaluates these control lines for high and low pulses at partial and full swing and compares them with the corners that the Python side checks, and another measures the width between the thresholds of the resulting waveform for thresholds of 50, 40 and 60, and 65 and 35 percent.

Search and windows
~~~~~~~~~~~~~~~~~~

Each search bisects the width between a pulse 1 ps wider than the shortest that crosses both thresholds and a pulse 1 ns longer than the full-swing width. Both ends are simulated and must disagree. The reference is a pulse 2 ns longer than the full-swing width, and every point has its own, because the width of the reference follows the slew. The bracket is up to 3.5 ns wide, so a search halves 19 times for the 10 percent width and 12 times for pass-fail on a 2 ns bracket, and once more for every doubling beyond it. One deck searches the pulses of one pin, edge and stored value in order along the slew, and as in a constraint row, each point after the first searches 32 ps either side of the width that the previous two extrapolate to, with five halvings fewer, and falls back to the full bracket and its full count where the narrow ends agree. Near its boundary a partial-swing pulse moves clock to Q by 0.02 of the reference in 0.01 ps of width (hd dfxtp_1, low pulse at 1.5 ns), which 16 halvings did not resolve: the check found 1.0804 times the reference there.

Q is read at the end of the pulse at full swing plus the settling allowance, so that a capture that fades after the pulse ends counts as a failure. Transients run with a 3 ps maximum step, the largest that ``tests/test_pulses.py::test_maximum_step`` allows. That test halves the step on hd dfxtp_1's high clock pulse at 0.01 ns with pass-fail, on its low pulse at 1.5 ns, and on hdll dfrtp_4's RESET_B pulse at 0.01 ns with pass-fail. In the runs of 2026-12-20 during this build, halving 3 ps moved no figure of those pulses, or of hdll dfrtp_4's and hdll dlxtn_1's clock and gate pulses at their smallest slews, by more than 0.122 ps. Halving 4 ps moved RESET_B's reference by 0.281 ps and its 10 percent width by 0.309 ps, and halving 5 ps moved hd dfxtp_1's high pulse from 96.636 to 96.382 ps, past the 0.25 ps allowed.

Tables and checks
~~~~~~~~~~~~~~~~~

Each pin's widths are one ``timing`` group in the pin's own group, with ``related_pin`` the pin itself, ``timing_type : min_pulse_width``, the kit's ``violation_delay_degrade_pct`` (10 where the kit's group has none) and ``rise_constraint`` or ``fall_constraint`` over ``pulse_template_N``, whose one variable is ``related_pin_transition``. The index is the kit's (0.01, 0.5 and 1.5 ns) with the points of an ``[[index_points]]`` entry keyed by cell, pin, related pin (the pin itself) and ``min_pulse_width``. OpenSTA reads the written groups with no warning.

.. list-table::
   :header-rows: 1

   * - check
     - simulated
     - passes when
   * - push-out, on CLK and GATE_N
     - the reference and the measured 10 percent width, before the floor, of the stored value that set it
     - Q stores, with a delay 1.10 times the reference within 0.01
   * - pass-fail, at the pass-fail points and at every point of RESET_B and SET_B
     - 1 ps either side of the longer pass-fail width of the two stored values
     - Q stores on the longer side and not on the shorter
   * - floor
     - none
     - each written entry equals the larger of the measured width and the ramp
   * - unseen points
     - fresh searches of both stored values at the centre of every interval of the index, by the pin's own method, in a window about the written width
     - the written line, read there by linear interpolation, lies within 5 percent of the fresh value, floored the same way, or 2 ps; a width below its window counts as the full-swing ramp where the ramp reaches the window, and otherwise as a miss

Pass-fail runs where it runs for the constraints. A pin whose widths miss a check is left out by cell and ``min_pulse_width`` like a constraint, and ``[[leave_out]]`` may name that timing type. ``uvtau check --timing-type min_pulse_width`` searches and checks every pulse of the cell at the row of ``--point`` (whose column must be 0) and the edges of ``--edge``.

The pass-fail report holds a second table, of every pulse-width entry with the stored value and starting history that set it, pass-fail width where it was searched, 10 percent width, ramp and written value, and whether it stands at the ramp. ``uvtau run`` prints how many written entries of each library stand at the ramp, and the kit gap report counts them from the Liberty that signoff judged.

Resolution time constant
------------------------

tau is the time constant with which a storage pair escapes its metastable point ("Metastability in clock-domain crossings", section 2.4). ``uvtau tau`` measures it by the settling-time fit on the master pair of each flip-flop, on the latch's own pair, and on the slave pair of a flip-flop with the clock low. It plays each fitted model back in ngspice at offsets that the fit never saw, sets the small-signal estimate from the dc deck beside the fit, plays the two-tau model back across the clock edge that opens the master again, and gives MTBF in two forms with the clock's high and low times each at its own tau.

Storage pairs
~~~~~~~~~~~~~

``uvtau/pairs.py`` finds each pair from the view's own netlist, since inner node and device names differ between the views. It evaluates the transistors at switch level with three values, with the supplies, the cell's idle inputs and the clock at the level that holds the latch opaque. A storage node is one that no input decides. A pair is two such nodes in which forcing either one to a level drives the other to the opposite level, through any stage whose other inputs are decided (a clocked inverter, or a NAND with its reset inactive). The detector must find exactly one pair at each clock level and fails otherwise. The first node of a pair is the one that the data path reaches through the clocked pass gate.

.. list-table::
   :header-rows: 1

   * - cell
     - master pair (CLK at 1)
     - slave pair (CLK at 0)
   * - hd dfxtp_1, plain view
     - a_466_413#, a_634_159#
     - a_891_413#, a_1059_315#
   * - hdll dfrtp_4, plain view
     - M0, M1
     - s0, net82

The latch's pair holds with GATE_N at 1. ``tests/test_pairs.py`` finds one master and one slave pair (one latch pair on dlxtn_1) in every cell of the release in both views, requires the same electrical pair in both views of hd dfxtp_1 by the devices that touch each node, and shows in ngspice that each pair holds both opposite states.

Tau deck
~~~~~~~~

One deck (``decks/tau.sp`` with ``decks/tau_run.ctl``) covers one cell, view, corner and pair. Clock and D take the point of the kit's clock slew index nearest 0.1 ns (0.1225 ns in both libraries), and Q the smallest load of its table. A clock pulse first stores 0 (the latch is opened instead and held open 1 ns), and D then rises before the measured clock edge by the setup offset.

1. The deck searches its own pass-fail setup from the 2 ns bracket with 12 halvings, with Q read 1.5 ns after the clock edge.
2. It bisects the offset to the balance point from a 2 ps bracket about the pass-fail setup, for 28 halvings (7.5e-21 s). The verdict is the sign of the pair's difference 3 ns after the clock edge, and both ends must disagree.
3. It takes the settling time at offsets from the balance point of 10^-13 to 10^-18 s, two a decade, on each side (22 transients), and at 10^-13.25, 10^-14.75, 10^-16.25 and 10^-17.75 s on each side for the playback (8 transients).

The settling time runs from the clock's threshold crossing until the pair's two nodes are half a supply apart, at their last rising crossing of that level. It exists on both sides of the balance point, unlike Q's delay. On the early side, which captures, the deck also prints the delay from that separation to Q's last crossing of its output threshold.

``alterparam`` and ``$&`` keep six digits, so the setup is a coarse time shift of D (a multiple of 10 fs) plus a fine shift. The fine shift is made by raising D's level by its slope times the shift during its ramp, which to first order is the same shift in time, split into a multiple of 1 uV and the rest. A fine shift made by moving D's corners moves a breakpoint and with it every step around it, which scattered settling times on hd dfxtp_1 by up to 27 ps at 1e-16 s. Every transient uses ``reltol=1e-6``, ``vntol=1e-9`` and a 1 ps maximum step. Halving the step moved hd dfxtp_1's taus by at most 0.009 ps in the plain view and 0.017 ps in the extracted view, and hdll dfrtp_4's by 0.011 ps (``tests/test_settling.py::test_maximum_step``, with the other two from runs of 2026-12-20). A run of all 32 release pairs at 0.5 ps (2026-12-20) moved no tau by more than 0.036 ps except the extracted hdll dlxtn_1 latch's, which moved by 0.57 ps, so the 1 ps step fails its proof on that pair alone (see `Fit and playback`_). Halving is no cure for a single scattered settling time, though: at 0.5 ps hdll dfstp_2's master in the plain view gained one 4.3 ps away from its 1 ps value and a residual of 3.42 ps, where at 1 ps its worst residual was 0.17 ps. A 0.01 ns clock edge couples through the extracted wiring into the pair, and scattered the extracted hd dfxtp_1's settling times by up to 13.6 ps at 3.16e-18 s, which is why the deck takes a slew near 0.1 ns.

A deck costs 74 transients: 14 for pass-fail, 30 for the balance point and 30 settling times. A transient spans 4.6 ns in the plain view of hd dfxtp_1, and the deck took about 60 s on one core.

Slave deck
~~~~~~~~~~

A flip-flop's slave pair holds a value that is still undecided when the clock opens the master, and resolves it with its own devices and load (design review, finding 27). ``decks/slave.sp`` holds the clock at the slave's hold level (low on the flip-flops here), D at 0 and every other input idle, and starts the pair by ``.ic`` at the metastable point of its dc deck, with the first node raised and the second lowered by half of a differential offset. Without ``uic`` the other nodes start from the operating point with the pair held there.

1. The offset is bisected to the balance point from 20 mV about the dc deck's point, for 30 halvings (1.9e-11 V). The verdict is the sign of the pair's difference 6 ns after the start, and the deck stops with an error that names the pair when both ends of the bracket agree. The window is that long because hd dfrtp_4's slave in the extracted view, with a tau of about 163 ps, took 2.87 ns to separate from 1.78e-9 V, past the 3 ns of a first run.
2. Settling times are taken at offsets from the balance point of 10^-4 to 10^-9 V, two a decade on each side, and at 10^-4.25, 10^-5.75, 10^-7.25 and 10^-8.75 V for the playback. The settling time runs from the start until the pair's nodes are half a supply apart. The early side is the one on which the first node starts above the balance.

The offset is stepped as the master's D level is, a multiple of 1 uV plus the rest, because ``alterparam`` keeps six digits. The bisection makes the fit independent of the dc deck's error in the point, which would otherwise shift settling times by opposite amounts on the two sides (finding 62). A slave pair's intercept is a voltage, so it gives no T_w. The deck costs 62 transients, about 32 s on one core for hd dfxtp_1.

Dc deck and small-signal tau
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One dc deck (``decks/stages.sp`` with ``decks/stages.ctl`` and ``decks/stages_charge.ctl``) covers one cell, view, corner and pair. The cell sits with the clock at the pair's hold level, D at 0 and every other input idle, and both nodes of the pair are forced by voltage sources on ``xdut.<node>``, which join the cell's own nodes. Each stage of the pair is so swept as a whole, with the clocked inverter's stacked node free inside it (finding 7).

1. Stage currents. A 2-D DC sweep of both nodes from 0 to the supply in 50 mV steps (37 by 37 points) gives the current into each node against both voltages. These tables are printed as named figures and are the tables that the own solver of build step 4 will take.
2. Transfer curves and the metastable point. Each stage's curve is its output voltage at zero output current against its input, read from the tables. A copy of the cell with only the first node forced finds the point where the current into that node crosses zero with a loop gain above one, refined by sweeps at 1 mV and 10 uV. The curves must cross exactly once with a loop gain above one, the deck's point must lie within one grid step of that crossing, and the residual currents at the point must put it less than 10 uV off.
3. g_m and g_o. Stage i drives node i. g_o,i is minus the change of the current into node i with its own voltage, and g_m,i minus its change with the other node's, by central differences over 1 mV at the point. Both must be positive, which makes the stage inverting.
4. Capacitance. Each node is stepped by 1 mV either way over 50 ps while the other is held, and the transient runs to 100 ns, because hdll dfrtp_4's master node B takes charge through the open slave with a time constant of about 8 ns. A charge meter, a capacitor that takes each source's current less its conductive part and is integrated by the transient's own method (Gear), gives C[i][j] = dQ_i/dV_j. The two terms between the nodes need not be equal in MOS charge models, and both are kept (finding 24).

The small-signal tau is 1 / s at the positive root of det(s C + G) = 0, with G = [[g_o1, g_m1], [g_m2, g_o2]]. With C = [[C1 + Cc, -Cc], [-Cc, C2 + Cc]] this is (s (C1 + Cc) + g_o1)(s (C2 + Cc) + g_o2) = (g_m1 - s Cc)(g_m2 - s Cc), and for a symmetric pair without Cc it is C / (g_m - g_o). The estimate must lie within the design's own factor of 1.5 of the fit either way. A pair that misses is printed and stands on the pending list with its ratio, as a fit that misses its residuals does.

A deck takes about 2 s on one core. An AC analysis at 100 kHz at the same point (``decks/admittance.ctl``) is the second simulation of the g's and C's, and ``tests/test_stages.py`` holds the two within 1 percent on hd dfxtp_1's master pair (they agreed within 0.0005 percent for the g's and 0.018 percent for the C's on four pairs). Halving the step, a ramp of a tenth and a time step of a fiftieth moved no C by more than 0.003 percent.

With the clock at its hold level, a flip-flop's master drives the open slave, whose first inverter sits near its own threshold. Its gain multiplies the coupling into the master's node B, so the settled C_bb (8.81 fF on hd dfxtp_1 in the plain view, 17.2 fF in the extracted view) is much larger than the pair sees while it resolves at a few GHz (3.67 and 5.2 fF from the admittance at about 3 GHz). The estimate therefore lies above the fit on every master pair, and the extracted hd dfxtp_1 misses the factor of 1.5.

Fit and playback
~~~~~~~~~~~~~~~~

On each side, tau is minus the least-squares slope of settling time against the natural logarithm of the offset, t_s = a - tau ln(offset).

.. list-table::
   :header-rows: 1

   * - check
     - bound
     - on a miss
   * - every residual of the fit
     - 2 ps
     - the pair stands on the pending list with its residuals
   * - the two sides' taus, the larger over the smaller
     - 1.05
     - the same
   * - playback of the model at the eight unseen offsets
     - 5 percent of the measured settling time or 2 ps, whichever is larger
     - ``uvtau tau`` exits with 1, and CI fails
   * - small-signal tau over the fitted tau
     - between 1 / 1.5 and 1.5
     - the pair stands on the pending list with its ratio
   * - playback of the two-tau model across the opening edge
     - 5 percent of the measured time or 2 ps, whichever is larger
     - ``uvtau tau`` exits with 1, and CI fails

T_w, the capture window, is the sum of each side's offset at which the time to Q is zero: exp((a_early + d) / tau_early) + exp((a_late + d) / tau_late), where d is the delay from the pair's separation to Q. That delay shrinks as the offset does (75.7 to 60.7 ps on hd dfxtp_1 in the plain view), and the largest is taken, which gives the shorter MTBF. On a latch Q can cross before the pair is half a supply apart, and d is then negative. The MTBF forms take the slower side's tau.

The CI sample's pairs, from ``uvtau tau`` of 2026-12-20 at commit d5dcae0 (the masters' decks as at ab021f6), gave the following. The release's pairs are in ``reports/tau.md``.

.. list-table::
   :header-rows: 1

   * - pair
     - tau early (ps)
     - tau late (ps)
     - T_w (ps)
     - worst residual (ps)
     - worst playback error (ps)
     - small-signal tau (ps)
     - small-signal over fit
   * - hd dfxtp_1 master, plain view
     - 46.21
     - 46.30
     - 809.8
     - 1.54
     - 0.65
     - 66.54
     - 1.437
   * - hd dfxtp_1 slave, plain view
     - 48.14
     - 48.14
     - none
     - 0.04
     - 0.01
     - 61.75
     - 1.283
   * - hd dfxtp_1 master, extracted view
     - 72.28
     - 72.43
     - 1207.1
     - 1.60
     - 0.69
     - 111.58
     - 1.540 (over 1.5)
   * - hdll dfrtp_4 master, plain view
     - 50.31
     - 50.37
     - 2926.6
     - 0.73
     - 0.39
     - 70.60
     - 1.402

The extracted view's tau is 56 percent larger than the plain view's on the same cell, so a synchronizer signed off on the plain view's tau is signed off on too small a capacitance.

The release run (``uvtau tau --release``, ``reports/tau.md``) fitted all 32 pairs of the nine cells in both views. Its 65 decks (2,376 transients) ran on three cores in two starts: the first stopped after about 14 minutes on hd dfrtp_4's extracted slave, whose settling outgrew the slave deck's first 3 ns window, and the second took 370 s with 51 decks from the first's cache. The committed report was written from the cache at the final commit, so it counts every deck as cached. Every playback passed. Over all pairs the extracted tau is 1.44 to 1.95 times the plain one, and more on hdll than on hd (1.58 to 1.95 against 1.44 to 1.76). The slave pairs of both dfrtp_4, which drive the four-fold output stage, resolve far slower than their masters: 106.5 against 46.0 ps on hd and 117.0 against 50.4 ps on hdll in the plain view, and 163.2 and 201.7 ps in the extracted view. At 500 MHz the clock's low time then dominates, and hd dfrtp_4 as a synchronizer's first stage needs 2979 ps for 100 years by the paper's form, where the period less its setup is 1956 ps. The other slaves lie within 7.4 percent of their masters. Six pairs miss a fit check and stand on the pending list: five small-signal ratios between 1.512 and 1.573 (finding 77), two of them on hdll sdfxtp_1 whose residual at 1e-13 s is also just over 2 ps (2.03 and 2.08 ps), and the extracted hdll dlxtn_1 latch, two of whose settling times lie 8.3 and 6.2 ps off its line while its neighbours are within 3.1 ps. Halving its maximum step to 0.5 ps moved those two by 6.5 and 10.1 ps, left a worst residual of 1.12 ps and moved its taus by 0.66 and 0.57 ps, so the 1 ps step fails its halving proof on that pair.

Across the opening edge
~~~~~~~~~~~~~~~~~~~~~~~

One case plays the two-tau model back across the clock edge that opens the master again (hd dfxtp_1 in the plain view, ``[tau.edge]`` of ``uvtau.toml``). The master deck's clock opens the master 500 ps after its closing edge (a 1 GHz clock), and the balance point is searched again with that edge in place. The master follows D once it is open, so the verdict is Q's level 3 ns after the closing edge. At 1e-13 s, where the master resolves before the edge, the deck times the master's separation and the slave's, and the slave's delay behind the master (d_s) is their difference. At 1e-16, 10^-16.75 and 10^-17.5 s, where the master is still undecided at the edge, it times the slave pair's separation. The model gives

t = T_o + (tau_slave / tau_master) (a - tau_master ln(offset) + d_s - T_o)

with T_o the 500 ps and a the master's early intercept: the master resolves at its own tau until the edge and the slave the rest at its own. It must agree within 5 percent or 2 ps, as the playback does. Q is not timed here, because while the slave sits near its metastable point Q rests near its own threshold and crosses it before the pair resolves.

In the run of d5dcae0 the balance point with the edge was 43.892851 ps, against 43.892568 ps without it, d_s was 64.04 ps, and the three offsets measured 692.5, 781.8 and 865.7 ps against 677.6, 760.8 and 843.9 ps by the model, errors of 14.9, 21.1 and 21.7 ps within bounds of 34.6, 39.1 and 43.3 ps. The deck costs 49 transients.

MTBF
~~~~

``uvtau/mtbf.py`` gives the paper's form, MTBF = exp(t / tau) / (2 f) with f the rate of crossing events, and the usual form, MTBF = exp(t / tau) / (T_w f_clock f_data). On a flip-flop whose slave pair was fitted, t / tau becomes t_h / tau_master + (t - t_h) / tau_slave, where t_h is the clock's high time (half the period) and the first term takes all of t when t is shorter than t_h. A latch, or a flip-flop whose slave was not fitted in the run, takes its one tau for all of t. The report takes each cell as the first stage of a synchronizer whose next stage is the same cell, with t the clock period less the pair's own pass-fail setup, at clock rates of 100, 200 and 500 MHz with data at a tenth of the clock, and gives the t that 100 years needs in each form. ``tests/test_mtbf.py`` checks the two-tau form by hand (45 ps for 500 ps and 60 ps for 500 ps give 1.3918 s at 100 MHz of data, 16 times less than 45 ps for all of t), and ``tests/test_tau_fit.py::test_two_tau_mtbf_rows_by_hand`` the report's rows.

The report also recomputes the paper's example (tau = 30 ps, t = 100 ps): 14.016 ns at 1 GHz, 7.0079 ns at 2 GHz and 2.8032 ns at 5 GHz, and t = 1.2987 ns for 100 years of 365.25 days at 1 GHz, which ``tests/test_mtbf.py`` holds to 0.1 percent. These stand beside the paper's claim of hundreds of years for a two-stage synchronizer, which is compared and never used as a pass mark. ``tests/test_mtbf.py::test_usual_form_by_hand`` checks the usual form against a hand calculation from both sides' intercepts.

Reports and the command
~~~~~~~~~~~~~~~~~~~~~~~

``uvtau tau`` fits the first pair (master or latch) of the cells of ``[tau.cells]`` in ``uvtau.toml`` by view, the slave pairs of ``[tau.slaves]`` beside them, and the case of ``[tau.edge]``: hd dfxtp_1 in both views and hdll dfrtp_4 in the plain view, the slave of hd dfxtp_1 in the plain view, and that cell and view across the opening edge. ``--cells`` fits the first pairs of the cells named in the view of ``--view`` (plain by default), without slaves. ``--release`` fits every cell of ``[release]`` in both views, with the slave pair of every flip-flop and the ``[tau.edge]`` case. ``--corner`` and ``--jobs`` work as for ``uvtau run``. The dc decks run first, because each slave deck starts from its pair's metastable point, and then every tau deck runs side by side.

It writes ``build/reports/tau_<view>_<corner>.md`` and ``.csv`` with every pair's figures, among them the dc deck's point, g's and C's, and ``--reports DIR`` also writes ``DIR/tau.md`` of every view run. ``make run`` runs the default after ``uvtau run``, and ``make release`` runs ``--release --reports reports`` after the release's Liberty, which writes the committed ``reports/tau.md``. That report sets each hdll cell beside its hd twin in both views, names the missing twin, and gives the ratio of extracted to plain tau of every pair. The command prints each pair's figures and every miss, and exits with 1 when a playback misses or a deck fails.

The fault ``tau_log10`` (``tests/faults/tau_log10.patch``) takes log10 of the offsets in the fit, which makes tau ln 10 times too large. The ``[[fault]]`` entries of ``signoff/hd.toml`` and ``signoff/hd_extracted.toml`` run ``uvtau tau`` on hd dfxtp_1 in that view, whose decks come from the cache, and the playback must miss with the cell, view and pair named (``tau playback MISS: sky130_fd_sc_hd__dfxtp_1 plain master pair``).

Liberty output
--------------

``uvtau run`` writes one file a library, view and corner to ``build/lib/<library>/<view>/<corner>.lib``, with the kit's cell names. ``uvtau run --sample lib`` (``make sample``) also copies each file to the committed sample under ``lib/``, and signoff's ``[[rebuilt]]`` entry holds the two equal. The first line of each file is a comment that names ``uvtau run`` as its writer.

.. list-table::
   :header-rows: 1

   * - part
     - content
   * - header
     - the kit header's units, thresholds, derate, nominal conditions, operating conditions and voltage map, one ``lu_table_template`` for each delay table shape (``delay_template_7x7``) over ``input_net_transition`` and ``total_output_net_capacitance``, one for each constraint table shape (``constraint_template_4x5``) over ``related_pin_transition`` and ``constrained_pin_transition``, and one for each pulse-width length (``pulse_template_7``) over ``related_pin_transition``
   * - cell
     - ``area`` from the LEF, ``pg_pin`` VPWR, VGND, VPB and VNB with their bias pins, and the ``ff`` or ``latch`` group (``IQ``, ``IQ_N``) with its function strings
   * - inputs
     - ``direction``, ``capacitance``, ``rise_capacitance``, ``fall_capacitance``, ``clock`` on CLK, ``related_power_pin`` and ``related_ground_pin``
   * - constrained inputs
     - one ``timing`` group for each constraint on the pin, as given under `Constraint tables`_, and on CLK, RESET_B, SET_B and GATE_N one for its pulse widths (see `Tables and checks`_)
   * - Q
     - ``function`` ``IQ`` and one ``timing`` group for each arc, with ``related_pin``, ``timing_type``, ``timing_sense`` and its ``cell_rise``, ``rise_transition``, ``cell_fall`` and ``fall_transition`` tables

The writer uses liberty-parser's types. It refuses units other than 1ns and (1, pf), because the tables are written unconverted, and it checks every cell before writing (storage group, supply pins, pins named once, arcs to an output from another pin, constraints between two inputs given once with a known timing type, pulse widths on their own pin with one index, indices strictly increasing, table shapes and finite values). A part listed in ``[[leave_out]]`` is left out of the file (see `Leave-out`_).

The file's first comment says what wrote it and names every part that the file leaves out, one a line with its reason: a cell left out whole or a timing type of a cell, with the reason of its ``[[leave_out]]`` entry, and a delay arc (``CLK to Q``) or a pin's timing type (``D setup_rising``) that missed its own checks in that run, with the check that missed. A file that leaves out nothing says so. ``uvtau run`` prints the same lines, each after ``left out of the <view> <library> Liberty:``, also for a library that has no file because every cell of it is left out whole. The list is needed because OpenSTA reports nothing for a constraint that a library lacks. With hd dfxtp_1's setup and hold left out, a three-flop synchronizer mapped by Yosys on the hd sample times its flop-to-flop paths as unconstrained, and ``check_setup``, with ``-unconstrained_endpoints`` too, prints nothing. A reason that holds ``*/`` is written with a space inside it, so that it cannot end the comment.

Release library
---------------

``make release`` runs ``uvtau run --release``, which characterises every cell of ``[release]`` in ``uvtau.toml`` (all nine cells) in both views with the pass-fail method at every point of every table, and the sweeps of every cell. ``--view`` narrows it to one view. It writes ``build/release/<library>/<view>/<corner>.lib`` and the pass-fail report and sweeps under ``build/release/reports/``, and ``make release`` copies the Liberty to the committed release library ``lib/release/<library>/<view>/<corner>.lib`` and the pass-fail report to ``reports/release/``. The release library's first comment names the command, the run's wall time, the cores it used, the decks taken from the cache and the transients run, counted from the ngspice logs ("Initial Transient Solution" once a transient).

The CI sample and the release library are separate files, because signoff's ``[[rebuilt]]`` compares whole files and a committed library holding more cells than CI rebuilds would fail it (the design review, finding 31). CI rebuilds the sample and holds it equal to ``lib/``, and judges the committed release library as it is with ``signoff/hd_release.toml`` and ``signoff/hdll_release.toml``. These include the same locked limits files as ``hd.toml`` and ``hdll.toml``, carry the constraints' kit median goal, name every cell of their library and have no ``[[rebuilt]]`` and no ``[[fault]]`` entry (see `Fault and the check command`_). ``-D libdir=build/release`` judges a fresh release before it is copied, and ``-D libdir=build/probe`` a probe.

signoff simulates the cells that a configuration names, and hdll's configurations name the converted netlists ``build/netlists/<cell>.sp``. ``uvtau netlists`` writes the netlist of every cell that any ``signoff/*.toml`` names, and of each ``netlist`` key, without simulating, and CI runs it before signoff (finding 36).

Extracted view
--------------

The kit's shipped tables describe the extracted layout and not the plain netlist, which carries no junction areas and no wiring capacitance. The extracted view runs every measurement of the plain view unchanged on the netlists that ``signoff extract`` writes (see `Extracted netlists`_): delay and slew tables, setup, hold, recovery, removal and pulse widths by both methods, the clock-to-Q curve and the trade-off, and the unseen-point checks. Its Liberty is ``build/lib/<library>/extracted/<corner>.lib``, and its own ``[[leave_out]]`` entries and the view's own ``[[index_points]]`` apply.

.. list-table::
   :header-rows: 1

   * - configuration
     - Liberty
     - constraint goal
   * - ``signoff/hd_extracted.toml``
     - the CI sample, hd dfxtp_1, rebuilt in CI and held equal to ``lib/sky130_fd_sc_hd/extracted/tt.lib``
     - none, since hd dfxtp_1's setup, hold and pulse widths each miss 10 percent and the library holds no constraint
   * - ``signoff/hd_extracted_release.toml``
     - the committed release library ``lib/release/sky130_fd_sc_hd/extracted/tt.lib``, five cells
     - at most 10 percent
   * - ``signoff/hdll_extracted_release.toml``
     - ``lib/release/sky130_fd_sc_hdll/extracted/tt.lib``, four cells
     - at most 10 percent

Each includes its locked ``*_extracted.limits.toml`` and sets ``parasitics = "c"``. ``signoff/hd_extracted.toml`` carries the extracted view's push-out fault, whose check command runs with ``--view extracted``.

The probe of the release rebuilt on 2026-12-20 with the decks of 20cef0e (``uvtau run --probe --pass-fail all --view extracted`` of the nine cells, judged by signoff 1.6c) put the extracted delays and slews at 5.4 percent from the kit for hd and 5.8 for hdll, against 19.6 and 24.6 percent for the plain view, and every constraint table at 13.0 and 14.7 percent. The parts whose own checks missed were left out first (nine hd and two hdll), then the leave-out rule took the largest medians while the rest pooled over 10 percent (three hd and eight hdll), which left 9.6 percent for hd and 8.1 for hdll. ``reports/kit_gap.md`` applies the rule to every probed part without taking the own checks' misses out first, so its lists differ (eight hd parts to 9.9 percent and nine hdll parts to 8.2). ``reports/kit_gap.md`` gives every cell's medians by kind in both views and the clock-slew trend of setup and hold beside the kit's, and ``signoff/pending`` lists every part that either view leaves out, with the other view's figure beside it. The extracted setup of D follows the kit's fall with clock slew (hd dfxtp_1 rising D: 73.1 ps at 0.01 ns against the kit's 50.8, -9.6 ps at 1 ns against -31.8), where the plain setup hardly moves.

The specification asks for the kit's plain netlists and a 25 percent median against tables that describe the layout, and bounds the extracted view at 10 percent. The plain view's written constraints pool within 25 percent only after fifteen hd and six hdll parts are left out, with medians up to 109.9 percent in the plain probe of the release rebuilt on 2026-12-20, while the same parts in the extracted view lie between 5.7 and 22.9 percent. No change to the plain method adds the layout's capacitance, so these plain parts stay on the pending list, each with its extracted figure, and ``reports/kit_gap.md`` opens with this conflict in both views' numbers.

Kit gap report
--------------

``uvtau report --run NAME`` writes ``reports/kit_gap.md`` after the signoff runs. For each ``[[report]]`` entry, one a library and view, it reads signoff's reference csv and ``report.json`` under ``build/signoff/<configuration>/``, and the clock slews of each constraint from the Liberty that signoff judged (``--libdir probe`` after a probe, ``release`` for ``build/release``, ``committed`` for the committed release library under ``lib/release``, or ``lib``, the default; ``--libdir VIEW=FOLDER`` sets one view's folder). The entries name the release configurations of both views, whose libraries hold every cell. The report opens with the specification's conflict in this run's numbers: the plain view is held to tables of the layout (see `Extracted view`_). For each library it then gives each cell's median by kind (delays, slews, setup, hold, recovery, removal, pulse width) in both views side by side, with signoff's pooled figures of each view, and setup and hold at the smallest constrained pin slew as the clock slew grows, in both views beside the kit's. Each view then has its own sections. For delays and slews they give each cell's median error against the kit, its worst table, the library's pooled median, signoff's figure and the bound. For constraints they give the library's pooled median beside signoff's constraint figure, each cell's median by timing type, the parts that the leave-out rule names (see `Leave-out`_) and the parts that ``[[leave_out]]`` leaves out of that view. A constraint's error is taken relative to the size of the kit's figure, since constraints may be negative. The bound is 25 percent for the plain view and 10 percent for the extracted view (``reference_plain_pct`` and ``reference_extracted_pct``). A cell that pushes its library's delay median over the bound is listed in ``[[leave_out]]`` and stands in ``signoff/pending`` as ``NAME:liberty:CELL/CORNER/present`` with its error.

Checks
------

signoff is the sign-off. It reads the Liberty with OpenSTA and Yosys, compares it with the kit's tables, runs delay and slew again on and off the grid, and compares constraints and pin capacitance roughly. uvtau writes no runner, parser or judge of those. What signoff leaves to the project is proven by uvtau's own checks, which are product code with short tests. Only a last line of ``SIGNOFF PASS`` is signed off.

.. list-table::
   :header-rows: 1

   * - check
     - by
     - state
   * - Liberty read by OpenSTA with no warning, and by Yosys
     - signoff (liberty)
     - built
   * - delay and slew at one grid point and one point between, within 5 percent or 2 ps
     - signoff (arcs)
     - built
   * - pin capacitance within a factor of 1.35
     - signoff (arcs)
     - built
   * - kit median of delays and slews
     - signoff (reference)
     - built
   * - committed sample equal to the fresh build
     - signoff (rebuilt)
     - built
   * - kit median of constraints, at most 25 percent
     - signoff, as a ``[[goal]]`` on ``kit_median_error_tt_constraints_pct`` in each configuration whose Liberty holds constraints (``signoff/hdll.toml``)
     - built
   * - delay and slew at every table cell centre
     - unseen-point check
     - built
   * - setup, hold, recovery and removal at every table cell centre, push-out and glitch bound at the written value, pass-fail either side, tables read back
     - uvtau (see `Constraint checks`_)
     - built
   * - the 1 percent push-out fault
     - signoff (fault), through ``uvtau check``
     - built
   * - pulse width at every interval centre, push-out at the measured width, pass-fail either side, written width against the measured width and the pin's ramp
     - uvtau (see `Tables and checks`_)
     - built
   * - tau fit residuals and slopes, playback of the fit in ngspice, MTBF against a hand calculation
     - uvtau (see `Fit and playback`_)
     - built
   * - tau fit against the small-signal estimate, and the slave pair
     - uvtau
     - build step 3b
   * - solver tau against ngspice
     - uvtau
     - build step 4
   * - sensitivity sigma against Monte Carlo sigma
     - uvtau
     - build step 5
   * - written ocv_sigma, timed synchronizer path
     - uvtau
     - build step 6

A check that cannot run fails. A missing tool, file or report section, a line that cannot be parsed or a crash counts as a failure. Each check's tests include a case just past its limit, unequal values in both orders wherever it picks a worst, least or greatest, and a missing or garbled input, which must fail.

Faults
~~~~~~

Each fault is a patch under ``tests/faults/`` that a ``[[fault]]`` entry plants in a copy. Its first lines say that it is a deliberate test bug. It must fail on its arc through uvtau's check, whose message names the arc, and not through a simulator error. Its build is scoped to one cell at one point.

.. list-table::
   :header-rows: 1

   * - fault
     - caught by
     - state
   * - the 10 percent criterion read as 1 percent
     - the push-out check at the written setup (see `Fault and the check command`_)
     - built
   * - sigma written as variance
     - written ocv_sigma against the root sum of squares
     - build step 6
   * - tau fit with log10 in place of the natural logarithm
     - settling-time playback (see `Reports and the command`_)
     - built
   * - minimum and maximum Monte Carlo setup exchanged
     - pessimistic setup against every sample
     - build step 5

Exit status
-----------

.. list-table::
   :header-rows: 1

   * - command
     - 0
     - 1
     - 2
   * - ``uvtau run``
     - every own check passed
     - an own check missed (unseen points of a delay or constraint table, or a constraint check), and the parts that missed are left out of the written Liberty
     - a kit or configuration error, such as a cell name that no library holds, before any simulation
   * - ``uvtau check``
     - every check at the point passed
     - a check at the point missed
     - a kit or configuration error
   * - ``uvtau tau``
     - every playback passed (a fit that misses its residual or slope bound is printed and stands on the pending list)
     - a playback missed, or a tau deck did not run or printed a figure that is missing or not a number
     - a kit or configuration error

A failed ngspice run stops ``uvtau run`` with an error that names the deck, and no Liberty is written.

Pending list
------------

``signoff/pending`` is the one list of figures not met and parts not built. It holds a row for every cell, arc, corner, view, check and fault of the specification that does not exist yet, and it is empty only when all do. A row's key is signoff's ``NAME:CHECK:ITEM`` where signoff judges the item, and ``uvtau:PART:ITEM`` otherwise. Each row says why it stands, with the measured error where there is one. An accuracy gate (kit median, unseen points, timed paths) may not stand on the list, and no release is cut while the list holds a row.

CI
--

``.ci/run`` is the CI entry and must end within 60 minutes on a two-core machine.

1. It requires ngspice, ``sta``, Yosys, signoff and make on ``PATH``, and installs the Debian packages it uses.
2. It sets an empty ``HOME``, finds Python 3.11 and removes ``build/``.
3. It runs ``make test``, which builds the virtual environment, writes the netlists (``uvtau netlists``), so that every cell of every configuration has the netlist that signoff simulates, the extracted ones from ``signoff extract`` among them, and runs pytest, whose tests of ordinary operation simulate extracted netlists of the release's cells.
4. It runs ``make run``, which characterises the CI sample afresh in both views (hd dfxtp_1, hdll dfrtp_4 and hdll dlxtn_1 plain, and hd dfxtp_1 extracted) with its constraints in their starting histories (one part of each kind, the rest left to the release by ``[[run.leave_out]]``), pulse widths and their own checks, and the sweeps of hd dfxtp_1 in both views, and then runs ``uvtau tau``: the dc decks and small-signal tau of its pairs, the fits of the master pairs of ``[tau.cells]`` (hd dfxtp_1 in both views, hdll dfrtp_4 plain) and of hd dfxtp_1's slave pair in the plain view, and the playback across the opening edge.
5. It prints ``signoff/pending`` and fails if an accuracy gate stands on it.
6. It runs ``signoff run`` whole on every configuration under ``signoff/`` (the CI sample's ``hd.toml``, ``hdll.toml`` and ``hd_extracted.toml``, and the committed release libraries' ``hd_release.toml``, ``hdll_release.toml``, ``hd_extracted_release.toml`` and ``hdll_extracted_release.toml``), prints each step's time, and fails if any run fails.

Pinned to two cores (``taskset -c 0,1``) on a clean clone of commit 14b6707, with nothing else running on the machine, ``.ci/run`` took 1250 s (20.8 minutes) on 2026-12-21, and every configuration ended SIGNOFF PASS. The same run of 5a8b916, the commit before the latch's transparent history, took 1108 s right after it on the same cores, so the transparent history costs CI 1.13 times (14,962 transients in 232 decks of the run cache against 12,245 in 192). Earlier that day, on another host of the same kind, the run of cdba791, whose code 5a8b916 keeps unchanged, took 2633 s, 2.4 times as long. On that host this commit would take about 2970 s (49.5 minutes), over the 35-minute budget of an ordinary day. Every constraint point is searched in its starting histories since c0dfa38, which is why the CI sample searches one constraint part of each kind (see `Cells and corner`_); before that, on 0760875, the same run took 1592 s.

.. list-table::
   :header-rows: 1

   * - step
     - budget (minutes)
     - measured
   * - install
     - 0.5
     - 0 s (packages present)
   * - ``make test``: the virtual environment, the netlists with the extraction of nine cells, and pytest
     - 5 + 0.2
     - 318 s, of which pytest 284 s
   * - CI sample in both views: delay tables, constraints, pulse widths, unseen checks, and the sweeps of hd dfxtp_1
     - 11 + 1.5
     - 690 s plain and 68 s extracted
   * - tau: the dc decks of four pairs, the master pairs of hd dfxtp_1 in both views and of hdll dfrtp_4, hd dfxtp_1's slave pair and the playback across the opening edge, with the netlists written again
     - 3
     - 88 s (846 s for ``make run`` less the sample)
   * - solver, mismatch and sensitivity, synchronizer
     - 1 + 6 + 1
     - not built
   * - signoff on seven configurations, with the push-out and tau_log10 faults in hd.toml and hd_extracted.toml
     - 6
     - 86 s

The table gives the run of 14b6707. The whole run is within 35 minutes on this host, but ``make test`` (318 s against 5.2 minutes) and the plain CI sample (690 s against 11 minutes) are over their rows. On the slower host of the run of cdba791 those two rows took 646 s and 1362 s, and the whole run was over 35 minutes. ``uvtau:ci:step2_cost`` keeps these overruns on the pending list.

The plain CI sample's cost was measured in the same session at commit e65b431 and at 0760875, before the starting histories, each from an empty run cache, one after the other on the same four cores (``taskset -c 2,3,6,7``, ``--jobs 4``) while a two-core CI run used two others. Transients are counted in the ngspice logs, deck-seconds are each deck's time from its text to its log's last line, and the CPU time is that of the whole ``uvtau run --view plain`` from ``/usr/bin/time``.

.. list-table::
   :header-rows: 1

   * - kind
     - decks, e65b431 / 0760875
     - transients, e65b431 / 0760875
     - deck-seconds, e65b431 / 0760875
   * - constraint searches
     - 491 / 63
     - 8856 / 6419
     - 741 / 581
   * - unseen constraint searches
     - 368 / 54
     - 6552 / 4043
     - 559 / 373
   * - pulse-width searches
     - 51 / 7
     - 1262 / 1114
     - 194 / 185
   * - unseen pulse-width searches
     - 44 / 7
     - 1024 / 366
     - 160 / 58
   * - checks at the written values
     - 518 / 70
     - 1058 / 736
     - 196 / 86
   * - delay and transition tables
     - 3 / 3
     - 410 / 396
     - 250 / 211
   * - unseen delay decks
     - 3 / 3
     - 288 / 288
     - 152 / 154
   * - sweeps (three cells, then hd dfxtp_1 alone)
     - 10 / 6
     - 1163 / 628
     - 98 / 65
   * - total
     - 1488 / 213
     - 20613 / 13990
     - 2349 / 1711

The whole run took 2374 and 1721 CPU seconds (0.725), and 608 and 458 s of wall time. That misses the half that the search order and the steps were meant to reach, and it stands on the pending list as ``uvtau:ci:step2_cost``. Transients fell to 0.68, but a transient near a boundary, which the narrow brackets keep, costs more than the far ones that they save (0.091 s against 0.084 s a constraint transient). The step, the second lever, gave less than planned: halving 6 and 7 ps moved values by 0.275 and 0.610 ps at points outside the first four of the halving test (the design review, finding 68), so constraint searches stay at 5 ps, and only the pulse and delay decks gained (3 and 2.5 ps).

Parts not built yet
-------------------

The build order is as follows.

.. list-table::
   :header-rows: 1

   * - step
     - content
   * - 1
     - the bench generator, the twin check, the header reader and the hdll netlist writer, the first cells' delay tables, Liberty and signoff in CI (built)
   * - 2
     - setup, hold, recovery, removal and minimum pulse width by both methods, the trade-off sweep and the clock-to-Q plot, the unseen-point checks and the constraints' kit median, first on the CI cells, then on all nine cells as the release library, then in the extracted view of every cell (built)
   * - 3
     - tau by both methods in both views, with the slave pair, the settling-time playback, and MTBF with the paper's example (built)
   * - 4
     - the transient solver, checked against ngspice on the reduced circuit
   * - 5
     - Monte Carlo and sensitivity sigma, with the bootstrap and the ratio bound
   * - 6
     - LVF, the report with histograms, and the synchronizer mapped by Yosys and timed by OpenSTA
   * - 7
     - the SS and FF corners, the system MTBF budget and the Dask backend (next release)


Transient solver
~~~~~~~~~~~~~~~~

``uvtau/solver.py`` will integrate the storage pair's two node voltages with the trapezoidal rule in charge form and Newton steps. Each stage is one element whose output current is a table over its input and output voltages, swept in ngspice as a whole stage, so stacked devices are inside the table. Each node's device charge is tabulated against both node voltages, and both partial derivatives enter the trapezoidal and Newton steps. This keeps the gate-drain capacitance of the pair's devices, which couples the two nodes and counts twice while they move apart. Fixed capacitances stand for everything outside the pair, to ground and between the nodes. The reduced circuit that ngspice runs for the check holds the pair's transistors and only those outside capacitances, so each charge is counted once. Tables are interpolated with bicubic splines, tested off the grid in both axes and in the last interval on a table whose corners all differ. The solver's tau must agree with ngspice's on the reduced circuit within 5 percent or 2 ps.

Mismatch and LVF
~~~~~~~~~~~~~~~~

Monte Carlo sample k writes ``.option seed=`` 1000 + k into its deck, which keeps the draw across ``reset`` (``setseed`` and ``rndseed`` draw again) and gives every sample its own hash. A sample's searches are bracketed at the nominal figure plus and minus 20 ps and stop after 9 halvings. A bracket whose ends agree is widened once to the nominal bracket, and a sample in which the cell does not capture is reported as failed, never dropped. The pessimistic edge of a sampled constraint is its largest sample, since a larger setup or hold is the harder one to meet.

The sensitivity method moves one kit mismatch variable of one transistor at a time by its one-sigma value, taken from the kit's expressions as ngspice evaluates them at the device's size. special_nfet_01v8's vth0, voff and toxe are moved separately. A figure's sigma is the root sum of squares of the per-variable changes.

Sensitivity and Monte Carlo sigma must agree for each class of arcs within 10 percent or 2 ps, and their ratio must also lie between 0.8 and 1.25. The ratio is needed because the 2 ps term is the looser one below 20 ps, and alone it passes a small sigma that is half or double the true one, or zero. It is tested with a 2 ps Monte Carlo sigma against sensitivity sigmas of 4 ps and 1 ps, which must both fail. The report gives a 95 percent bootstrap interval of the Monte Carlo sigma beside the comparison (2000 resamples, seed 7), and a class that misses stands on the pending list with both sigmas and its LVF tables left out.

LVF tables (``ocv_sigma_cell_rise``, ``ocv_sigma_cell_fall``, ``ocv_sigma_rise_constraint``, ``ocv_sigma_fall_constraint``, ``sigma_type early_and_late``) come from the sensitivity method over the whole grid. The written ocv_sigma must equal the root sum of squares recomputed from the sensitivity deck's per-device figures within 1 percent.

Driver waveform and report
~~~~~~~~~~~~~~~~~~~~~~~~~~

The written Liberty has no ``normalized_driver_waveform`` yet. It will describe the straight ramp computed from the thresholds, which signoff and OpenSTA take by default in the meantime. The report of tau and MTBF constants, twin beside twin, with histograms and the missing twin (hdll dfxtp_1) named, comes with step 6.

Synchronizer
~~~~~~~~~~~~

Yosys maps ``synth/sync3.v``, a three-stage synchronizer, with ``dfflibmap`` and ``abc`` on each written library and must use the library's flip-flop, and a reset-bridge variant uses dfrtp_4. OpenSTA times the mapped synchronizer, and its path delays must agree with a transistor-level ngspice run of the same netlist within 10 percent.

Next release
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
   * - ss_n40C
     - ss
     - 1.60 V
     - -40 C
   * - ss_125C
     - ss
     - 1.60 V
     - 125 C
   * - ff_n40C
     - ff
     - 1.95 V
     - -40 C
   * - ff_125C
     - ff
     - 1.95 V
     - 125 C

The next release adds these corners, a system budget that sums the failure rates of many crossings, and a Dask backend for joblib, which is the only place that knows where decks run.
