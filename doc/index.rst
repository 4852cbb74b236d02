uvtau reference manual
======================

uvtau characterises how close to the clock a flip-flop or latch of the SkyWater sky130 kit can be driven, and how fast it escapes metastability. It simulates the kit's transistor netlists of the sky130_fd_sc_hd and sky130_fd_sc_hdll libraries in ngspice, derives each figure from those runs, and writes Liberty that OpenSTA and Yosys read. The kit's shipped Liberty is read for its header, its cell names and its table indices. Its tables are not copied, and signoff compares the written tables with them.

The flow for one library, cell and corner is:

1. The kit is read. This gives the cell's netlist, the header and table indices of the library's shipped Liberty at that corner, and the cell's area from the LEF.
2. The model include of the corner and the cell's ngspice netlist are written under ``build/``.
3. Two decks are rendered from the templates in ``decks/``. The nominal deck holds every point of the cell's tables and the pin charge windows. The unseen deck holds one point at the centre of every table cell.
4. Each deck is run in ngspice unless a result with the same hash is cached.
5. The printed figures become delay and transition tables and pin capacitances, and the unseen-point check compares the tables with the unseen deck's figures.
6. The arcs that pass are written to Liberty, one file a library, view and corner.
7. ``signoff run`` judges the written Liberty.

The present build is the first of eight build steps. It covers the plain view (the kit's own SPICE or CDL netlist) at tt, with the delay and transition tables and pin capacitance of the cells below. The other parts are described under `Parts not built yet`_, and each stands as a row of ``signoff/pending`` until it is built.

Cells and corner
----------------

.. list-table::
   :header-rows: 1

   * - cell
     - Liberty group
     - arcs written
   * - sky130_fd_sc_hd__dfxtp_1
     - ff
     - CLK to Q (rising_edge)
   * - sky130_fd_sc_hd__dfrtp_4
     - ff with clear
     - CLK to Q (rising_edge), RESET_B to Q (clear, Q falling only)
   * - sky130_fd_sc_hdll__dfrtp_4
     - ff with clear
     - CLK to Q (rising_edge), RESET_B to Q (clear, Q falling only)
   * - sky130_fd_sc_hdll__dlxtn_1
     - latch, enable low
     - GATE_N to Q (falling_edge), D to Q while transparent (combinational)

These four cells at tt (process tt, 1.80 V, 25 C) are the ``[run]`` default of ``uvtau.toml`` and the CI sample. The twin check covers all five base names (dfxtp_1, dfrtp_4, dfstp_2, sdfxtp_1, dlxtn_1). The hdll library has no dfxtp_1, so hd dfxtp_1 is characterised alone.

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
   * - ``[views]``
     - ``built``, the netlist views that exist
   * - ``[run]``
     - ``corner``, ``view`` and ``cells`` of the embedded default
   * - ``[limits]``
     - the bounds that uvtau's code applies
   * - ``[[report]]``
     - ``library``, ``view`` and the ``signoff`` configuration whose figures the kit gap report reads
   * - ``[leave_out]``
     - optional, each cell left out of the written Liberty with its reason

Paths may use ``$PDK_ROOT``, and a relative path is taken from the configuration file's folder. Every kit file is checked at start. A variable that is not set, a missing key or a missing file stops the run with an error that names the key.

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

Each arc's slew and load index is read from the kit's table of the same arc at that corner (``cell_rise``, or ``cell_fall`` for an arc that only falls). For every arc built so far this is the kit's 7 by 7 grid, from 0.01 to 1.5 ns in slew. An arc whose kit tables disagree on their index is an error. The cell's area is the width times the height of its LEF ``SIZE``.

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

Every cell gets two decks from these templates, the nominal deck and the unseen deck. Each loads the models once and runs all its transients in its one control session, which sets ``num_threads=1`` and ``numdgt=15``. VPWR and VPB connect to the supply, and VGND and VNB to ground.

Stimuli
~~~~~~~

Every input is a PWL source with three pulses, whose times and ramp are parameters that each transient sets with ``alterparam``. Pulses that a transient does not use are placed after its end. Pulse times that do not increase are an error when the deck is rendered, and a PWL warning from ngspice fails the run.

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
     - D is raised and a clock pulse stores 1. RESET_B then falls (Q falls) and is held low for its ramp plus the allowance.
   * - preset
     - SET_B to Q
     - A clock pulse with D low stores 0. SET_B then falls (Q rises) and is held low for its ramp plus the allowance.
   * - latch enable
     - GATE_N to Q
     - GATE_N opens once with D low. D rises and GATE_N opens (Q rises), then D falls and GATE_N opens again (Q falls). Each opening lasts its ramp plus the allowance.
   * - latch data
     - D to Q
     - GATE_N opens and stays open. After the allowance D rises (Q rises), and after its ramp plus the allowance D falls (Q falls).

Time step
~~~~~~~~~

Every transient runs with a 2 ps maximum step. ngspice can stop a transient early with "Timestep too small" (the hdll cells do so at the 2 ps step), so a transient that ends before its stop time is run once more at three quarters of the step (1.5 ps) in the same control session. The stop comes where a source's corner lands a rounding error away from a step, and the smaller step moves the steps off the corner. A second stop leaves the point's figures unprinted, and the run fails. A test halves the maximum step on the corners and middle of hd dfxtp_1's grid and on one corner of both hdll dlxtn_1 arcs and of hdll dfrtp_4's RESET_B arc, and requires that no figure moves by more than 0.25 ps.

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

The nominal and unseen decks list no measure that may fail, since the capture test guards every ``trig``/``targ`` measure. A figure that fails has no default.

Runs and cache
--------------

A deck's hash is the SHA-256 of the following.

* the deck text
* the path and text of each included netlist
* the model include's text, with the path, size and modification time of every file it loads
* ``$HOME/.spiceinit``, if there is one
* the output of ``ngspice -v``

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

Liberty output
--------------

``uvtau run`` writes one file a library, view and corner to ``build/lib/<library>/<view>/<corner>.lib``, with the kit's cell names. ``uvtau run --sample lib`` (``make sample``) also copies each file to the committed sample under ``lib/``, and signoff's ``[[rebuilt]]`` entry holds the two equal. The first line of each file is a comment that names ``uvtau run`` as its writer.

.. list-table::
   :header-rows: 1

   * - part
     - content
   * - header
     - the kit header's units, thresholds, derate, nominal conditions, operating conditions and voltage map, and one ``lu_table_template`` for each table shape (``delay_template_7x7``) over ``input_net_transition`` and ``total_output_net_capacitance``
   * - cell
     - ``area`` from the LEF, ``pg_pin`` VPWR, VGND, VPB and VNB with their bias pins, and the ``ff`` or ``latch`` group (``IQ``, ``IQ_N``) with its function strings
   * - inputs
     - ``direction``, ``capacitance``, ``rise_capacitance``, ``fall_capacitance``, ``clock`` on CLK, ``related_power_pin`` and ``related_ground_pin``
   * - Q
     - ``function`` ``IQ`` and one ``timing`` group for each arc, with ``related_pin``, ``timing_type``, ``timing_sense`` and its ``cell_rise``, ``rise_transition``, ``cell_fall`` and ``fall_transition`` tables

The writer uses liberty-parser's types. It refuses units other than 1ns and (1, pf), because the tables are written unconverted, and it checks every cell before writing (storage group, supply pins, pins named once, arcs to an output from another pin, indices strictly increasing, table shapes and finite values). A cell listed in ``[leave_out]`` is still simulated and is left out of the file.

Kit gap report
--------------

``uvtau report --run NAME`` writes ``reports/kit_gap.md`` after the signoff runs. For each ``[[report]]`` entry it reads signoff's reference csv and ``report.json`` under ``build/signoff/<configuration>/``, and gives each cell's median error of delays and slews against the kit, its worst table, the library's pooled median, signoff's figure and the bound. The bound is 25 percent for the plain view and 10 percent for the extracted view (``reference_plain_pct`` and ``reference_extracted_pct``). ``reports/kit_gap.md`` gives 20.7 percent for hd and 23.9 percent for hdll at tt, so no cell is left out. A cell that pushes its library over the bound is listed in ``[leave_out]`` and stands in ``signoff/pending`` as ``NAME:liberty:CELL/CORNER/present`` with its error.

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
   * - delay and slew at every table cell centre
     - unseen-point check
     - built
   * - kit median of constraints
     - signoff, as a ``[[goal]]`` in every configuration whose Liberty holds constraints
     - build step 3
   * - setup, hold, recovery and removal at off-grid slews, 10 percent push-out, pass-fail either side
     - uvtau
     - build step 3
   * - tau fit against playback and the small-signal estimate, MTBF by hand
     - uvtau
     - build step 4
   * - solver tau against ngspice
     - uvtau
     - build step 5
   * - sensitivity sigma against Monte Carlo sigma
     - uvtau
     - build step 6
   * - written ocv_sigma, timed synchronizer path
     - uvtau
     - build step 7

A check that cannot run fails. A missing tool, file or report section, a line that cannot be parsed or a crash counts as a failure. Each check's tests include a case just past its limit, unequal values in both orders wherever it picks a worst, least or greatest, and a missing or garbled input, which must fail.

Pending list
------------

``signoff/pending`` is the one list of figures not met and parts not built. It holds a row for every cell, arc, corner, view, check and fault of the specification that does not exist yet, and it is empty only when all do. A row's key is signoff's ``NAME:CHECK:ITEM`` where signoff judges the item, and ``uvtau:PART:ITEM`` otherwise. Each row says why it stands, with the measured error where there is one. An accuracy gate (kit median, unseen points, timed paths) may not stand on the list, and no release is cut while the list holds a row.

CI
--

``.ci/run`` is the CI entry and must end within 60 minutes on a two-core machine.

1. It requires ngspice, ``sta``, Yosys, signoff and make on ``PATH``, and installs the Debian packages it uses.
2. It sets an empty ``HOME``, finds Python 3.11 and removes ``build/``.
3. It runs ``make test`` and then ``make run``, which build the virtual environment, run pytest and characterise the CI sample afresh.
4. It prints ``signoff/pending`` and fails if an accuracy gate stands on it.
5. It runs ``signoff run`` on ``signoff/hd.toml`` and ``signoff/hdll.toml``, prints its elapsed time, and fails if either run fails.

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
     - the extracted view, the delay tables of all nine cells in both views, and the kit gap report of both views
   * - 3
     - setup, hold, recovery, removal and minimum pulse width by both methods, the trade-off sweep, the clock-to-Q plot and the constraints' kit median
   * - 4
     - tau by both methods, the settling-time playback, and MTBF with the paper's example
   * - 5
     - the transient solver, checked against ngspice on the reduced circuit
   * - 6
     - Monte Carlo and sensitivity sigma, with the bootstrap
   * - 7
     - LVF, the report with histograms, and the synchronizer mapped by Yosys and timed by OpenSTA
   * - 8
     - the SS and FF corners, the system MTBF budget and the Dask backend (next release)

Extracted view
~~~~~~~~~~~~~~

The kit's shipped tables describe the extracted layout and not the plain netlist, which carries no junction areas and no wiring capacitance. The extracted view is the kit's layout of the same cell extracted by Magic (capacitance only, with junction areas), written by ``signoff extract`` to ``build/extracted/<cell>.spice``. It gets its own Liberty and the configurations ``signoff/hd_extracted.toml`` and ``signoff/hdll_extracted.toml`` with ``parasitics = "c"``, which include the locked limits files already in ``signoff/``. Device and node names differ between the views, so per-device figures are keyed by view, model, terminals and size, and probes and ``.ic`` nodes are resolved from each view's netlist. hdll dfrtp_4's extracted view joins the CI sample, so that every configuration has a freshly built Liberty.

The plain view's constraints are expected to miss their kit median, because the specification asks for plain netlists and for constraints close to tables that describe the layout. They will stand on the pending list with the extracted view's figures beside them, and the report will state this conflict with the numbers of both views.

Setup, hold, recovery, removal and pulse width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Setup, hold and minimum pulse width describe one limit on the width of a data pulse ("Metastability in clock-domain crossings", section 2.1), and each constraint is found by two methods in the same deck. Pass-fail bisection finds the offset at which Q no longer takes the new value by the end of the window. Push-out bisection finds the offset at which clock to Q has grown by 10 percent over its value at a 2 ns offset, which is the paper's characterisation point (section 2.2) and the kit's ``violation_delay_degrade_pct``. The 10 percent value is written to Liberty and the pass-fail value is reported beside it.

* A search starts from a 2 ns bracket whose ends are both simulated and must disagree, and stops after 12 halvings (0.49 ps). A bracket whose ends agree is an error.
* Bisection runs inside the control session as a ``while`` loop with a fixed count of halvings.
* Setup is searched with hold held long, and hold with setup held long. Hold is signed as the kit's is.
* The latch's reference is the D to Q delay with D arriving while the latch is transparent. Hold is the earliest D change after GATE_N rises at which Q stays within 10 percent of its rail.
* Constraints use the kit's 3 by 3 index of clock and data slew, with points added where the unseen-point check needs them.
* The setup-hold trade-off is swept at the smallest slews, hold at ten setup values from the pass-fail setup to 2 ns, and clock to Q is plotted against offset down to the pass-fail point.
* A pulse shorter than its own ramps is written as a partial-swing PWL triangle at the table's slope, because PULSE clamps a negative width silently.

The checks simulate clock to Q at the written setup in the search's own deck (1.10 times the reference, within 0.01), simulate 1 ps either side of the pass-fail value (stores on one side, fails on the other), and search again at off-grid slews.

Resolution time constant
~~~~~~~~~~~~~~~~~~~~~~~~

tau is the time constant with which the storage pair escapes its metastable point ("Metastability in clock-domain crossings", section 2.4). The fit method bisects the data-to-clock offset to the balance point, starting from a 1 ps bracket about the pass-fail setup and stopping after 27 halvings. The search steps a fine offset parameter added to a coarse one, because ``alterparam`` keeps six digits. The settling time runs from the clock's 50 percent point until the pair's two nodes are half a supply apart. Unlike Q's delay, it exists on both sides of the balance point. Settling times are taken at offsets from 1e-13 to 1e-18 s on both sides. tau is minus the slope of settling time against the natural logarithm of the offset, by least squares, and the intercept gives the capture window T_w. A residual above 2 ps is an error. The tau deck sets ``reltol=1e-6`` and ``vntol=1e-9``.

The small-signal method sweeps each stage of the storage pair in DC as a whole stage and reads g_m and g_o at the metastable point, with each node's capacitance from a charge sweep. tau is the inverse of the positive root of (s (C1 + Cc) + g_o1)(s (C2 + Cc) + g_o2) = (g_m1 - s Cc)(g_m2 - s Cc), where Cc is the capacitance between the two nodes. It must agree with the fit within a factor of 1.5. The storage pair is found from the netlist as the two nodes that drive each other through inverting stages while the clock holds the latch opaque.

For flip-flops the slave pair's tau is measured as well, with the clock low. After the clock falls, the master opens and a value that is still undecided is held by the slave pair, which resolves with its devices and load.

MTBF
~~~~

Two forms are computed for every cell. The paper's form (section 2.4) is MTBF = exp(t / tau) / (2 f), with f the rate of crossing events. The usual form is MTBF = exp(t / tau) / (T_w f_clock f_data).

* t runs from the clock edge to the next stage's setup.
* T_w is derived from the master's settling time with the measured master-to-Q delay added, so that the window describes Q and not the master's nodes.
* For flip-flops, exp(t / tau) becomes exp(t_high / tau_master + t_low / tau_slave), where t_high and t_low are the parts of t with the clock high and low.

The settling-time model is played back in ngspice at offsets that the fit never saw and must agree within 5 percent or 2 ps, with one playback across the falling clock edge. The usual form is checked by hand from settling times simulated at offsets on both sides of the balance point. The report recomputes the paper's example (tau = 30 ps, t = 100 ps, at 1, 2 and 5 GHz) within 0.1 percent, and prints it beside the paper's claim of hundreds of years for a two-stage synchronizer, which is never used as a pass mark.

Transient solver
~~~~~~~~~~~~~~~~

``uvtau/solver.py`` will integrate the storage pair's two node voltages with the trapezoidal rule in charge form and Newton steps. Each stage is one element whose output current is a table over its input and output voltages, swept in ngspice as a whole stage, so stacked devices are inside the table. Each node's device charge is tabulated against both node voltages, and both partial derivatives enter the trapezoidal and Newton steps. This keeps the gate-drain capacitance of the pair's devices, which couples the two nodes and counts twice while they move apart. Fixed capacitances stand for everything outside the pair, to ground and between the nodes. The reduced circuit that ngspice runs for the check holds the pair's transistors and only those outside capacitances, so each charge is counted once. Tables are interpolated with bicubic splines, tested off the grid in both axes and in the last interval on a table whose corners all differ. The solver's tau must agree with ngspice's on the reduced circuit within 5 percent or 2 ps.

Mismatch and LVF
~~~~~~~~~~~~~~~~

Monte Carlo sample k writes ``.option seed=`` 1000 + k into its deck, which keeps the draw across ``reset`` (``setseed`` and ``rndseed`` draw again) and gives every sample its own hash. A sample's searches are bracketed at the nominal figure plus and minus 20 ps and stop after 9 halvings. A bracket whose ends agree is widened once to the nominal bracket, and a sample in which the cell does not capture is reported as failed, never dropped. The pessimistic edge of a sampled constraint is its largest sample, since a larger setup or hold is the harder one to meet.

The sensitivity method moves one kit mismatch variable of one transistor at a time by its one-sigma value, taken from the kit's expressions as ngspice evaluates them at the device's size. special_nfet_01v8's vth0, voff and toxe are moved separately. A figure's sigma is the root sum of squares of the per-variable changes.

Sensitivity and Monte Carlo sigma must agree for each class of arcs within 10 percent or 2 ps, and their ratio must also lie between 0.8 and 1.25. The ratio is needed because the 2 ps term is the looser one below 20 ps, and alone it passes a small sigma that is half or double the true one, or zero. It is tested with a 2 ps Monte Carlo sigma against sensitivity sigmas of 4 ps and 1 ps, which must both fail. The report gives a 95 percent bootstrap interval of the Monte Carlo sigma beside the comparison (2000 resamples, seed 7), and a class that misses stands on the pending list with both sigmas and its LVF tables left out.

LVF tables (``ocv_sigma_cell_rise``, ``ocv_sigma_cell_fall``, ``ocv_sigma_rise_constraint``, ``ocv_sigma_fall_constraint``, ``sigma_type early_and_late``) come from the sensitivity method over the whole grid. The written ocv_sigma must equal the root sum of squares recomputed from the sensitivity deck's per-device figures within 1 percent.

Synchronizer and faults
~~~~~~~~~~~~~~~~~~~~~~~

Yosys maps ``synth/sync3.v``, a three-stage synchronizer, with ``dfflibmap`` and ``abc`` on each written library and must use the library's flip-flop, and a reset-bridge variant uses dfrtp_4. OpenSTA times the mapped synchronizer, and its path delays must agree with a transistor-level ngspice run of the same netlist within 10 percent.

Each fault is a patch under ``tests/faults/`` that a ``[[fault]]`` entry plants in a copy. It must fail on its arc through uvtau's check, whose message names the arc, and not through a simulator error. Its build is scoped to one cell at one point.

.. list-table::
   :header-rows: 1

   * - fault
     - caught by
   * - sigma written as variance
     - written ocv_sigma against the root sum of squares
   * - tau fit with log10 in place of the natural logarithm
     - settling-time playback
   * - the 10 percent criterion read as 1 percent
     - clock to Q simulated at the written setup
   * - minimum and maximum Monte Carlo setup exchanged
     - pessimistic setup against every sample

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
