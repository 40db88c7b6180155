// Self-checking testbench of the wake-up sequencer against its own cycle model.
`timescale 1ns / 1ps

module sequencer_tb;

  localparam int HOLD_CYCLES = 3;
  localparam int WAKE_CYCLES = 16;
  localparam time HALF_PERIOD = 250;   // 2 MHz clock
  localparam time SETTLE = 1;          // from an input change to its check
  localparam time GUARD = 5;           // inputs keep this far from a clock edge
  localparam int SEED = 1;
  localparam int RANDOM_STEPS = 20000;
  localparam int RANDOM_MIN_WAKES = 500;
  localparam int REPORTED_FAILURES = 20;

  logic clk;
  logic rst_n;
  logic en;
  wire  hold;
  wire  dvalid;

  // The sequencer keeps its own parameter defaults, so a wrong default is caught too.
  sequencer dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .en     (en),
    .hold   (hold),
    .dvalid (dvalid)
  );

  // CYCLE MODEL
  logic [1:0] model_sync;              // ones shifted in since the clear was released
  int         model_count;
  bit         model_known;             // false until the first clear at power-up

  function automatic void model_clear();
    model_sync  = 2'b00;
    model_count = 0;
    model_known = 1'b1;
  endfunction

  // The gate latches the synchronised en while the clock is low, so a rising edge
  // reaches the counter only if the synchroniser's last stage was already high.
  function automatic void model_rising_edge();
    if (rst_n !== 1'b1 || en !== 1'b1) return;
    if (model_sync[1] && model_count < WAKE_CYCLES) model_count++;
    model_sync = {model_sync[0], 1'b1};
  endfunction

  // CHECKS
  int    checks;
  int    failures;
  int    reset_unknowns;
  bit    reset_applied;               // x or z on an output counts from here on
  string section;
  int    section_checks;
  int    section_failures;

  function automatic void report(input string what);
    if (failures + reset_unknowns <= REPORTED_FAILURES)
      $display("error: %0t ns, %s, %s: hold %b dvalid %b, model count %0d sync %b, en %b rst_n %b clk %b",
               $time, section, what, hold, dvalid, model_count, model_sync, en, rst_n, clk);
  endfunction

  function automatic void check(input string where);
    logic hold_expected;
    logic dvalid_expected;

    checks++;
    section_checks++;

    if (reset_applied && ($isunknown(hold) || $isunknown(dvalid))) begin
      reset_unknowns++;
      report({where, ", unknown output"});
    end

    if (!model_known) return;
    hold_expected   = model_count < HOLD_CYCLES;
    dvalid_expected = model_count >= WAKE_CYCLES;
    if (hold !== hold_expected) begin
      failures++;
      section_failures++;
      report({where, ", hold differs"});
    end
    if (dvalid !== dvalid_expected) begin
      failures++;
      section_failures++;
      report({where, ", dvalid differs"});
    end
  endfunction

  // Counts a failure that no output comparison shows, such as a sequence that never
  // reached the state it was written for.
  function automatic void fail(input string what);
    failures++;
    section_failures++;
    report(what);
  endfunction

  function automatic void begin_section(input string name);
    section = name;
    section_checks = 0;
    section_failures = 0;
  endfunction

  function automatic void end_section();
    $display("%-28s checks %6d  failures %0d", section, section_checks, section_failures);
  endfunction

  // CLOCK AND TIME
  bit  clock_running;
  time next_edge;                      // next moment the clock may move
  time last_edge;
  int  wakes_to_dvalid;

  // Moves the clock at every half-period boundary passed on the way, checking the
  // outputs just before each one. A stopped clock keeps its boundaries as sample points.
  task automatic advance(input time span);
    time end_time;
    bit  was_valid;

    end_time = $time + span;
    while (next_edge <= end_time) begin
      #(next_edge - SETTLE - $time);
      check(!clock_running ? "clock stopped" : clk === 1'b0 ? "before rising edge"
                                                            : "before falling edge");
      #SETTLE;
      if (clock_running) begin
        was_valid = model_known && model_count >= WAKE_CYCLES;
        clk = ~clk;
        if (clk === 1'b1) model_rising_edge();
        if (!was_valid && model_known && model_count >= WAKE_CYCLES) wakes_to_dvalid++;
        last_edge = next_edge;
      end
      next_edge += HALF_PERIOD;
    end
    #(end_time - $time);
  endtask

  // A change of en or rst_n is kept off the clock edges, then checked once it settles.
  task automatic drive(input logic next_en, input logic next_rst_n);
    if (next_edge - $time < GUARD) advance(next_edge - $time + GUARD);
    if ($time - last_edge < GUARD) advance(GUARD - ($time - last_edge));

    en = next_en;
    rst_n = next_rst_n;
    if (rst_n === 1'b0 || en === 1'b0) model_clear();
    if (rst_n === 1'b0) reset_applied = 1'b1;

    advance(SETTLE);
    check("after input change");
  endtask

  task automatic to_next_boundary();
    advance(next_edge - $time + GUARD);
  endtask

  // Steps from boundary to boundary until the model reaches count, and at count 0 into
  // a random stage of the synchroniser. It returns just after a boundary.
  task automatic into_count(input int count);
    int boundaries;

    boundaries = 0;
    while (model_count != count && boundaries < 4 * WAKE_CYCLES + 8) begin
      to_next_boundary();
      boundaries++;
    end
    if (model_count != count) fail($sformatf("count %0d never reached", count));
    if (count == 0) repeat (random_range(0, 4)) to_next_boundary();
  endtask

  task automatic run_cycles(input int cycles);
    advance(2 * HALF_PERIOD * cycles);
  endtask

  // Takes the sequencer to power-down and wakes it at a random phase of the clock.
  task automatic fresh_wake();
    drive(1'b0, 1'b1);
    advance(2 * HALF_PERIOD);
    advance(random_range(GUARD, 2 * HALF_PERIOD - GUARD));
    drive(1'b1, 1'b1);
  endtask

  // SEEDED RANDOM
  int seed = SEED;

  function automatic int random_range(input int low, input int high);
    int unsigned draw;

    draw = $random(seed);
    return low + int'(draw % (high - low + 1));
  endfunction

  // STIMULUS
  int count;
  int width;
  int offset;
  int repeat_index;
  int dwell;
  int pick;

  initial begin
    clk = 1'bx;
    rst_n = 1'bx;
    en = 1'bx;
    clock_running = 1'b0;
    next_edge = HALF_PERIOD;
    last_edge = 0;

    // POWER-UP WITH EVERY INPUT UNKNOWN
    // The clock and en stay unknown while reset is asserted, as at a real power-up.
    begin_section("power-up reset");
    advance(100);
    drive(1'bx, 1'b0);
    advance(2 * HALF_PERIOD);
    clk = 1'b0;
    clock_running = 1'b1;
    run_cycles(4);
    drive(1'b0, 1'b0);
    run_cycles(2);
    drive(1'b0, 1'b1);
    run_cycles(3);
    drive(1'b1, 1'b1);
    run_cycles(WAKE_CYCLES + 6);
    if (model_count != WAKE_CYCLES) fail("no wake after power-up");
    end_section();

    // RESET WHILE AWAKE
    begin_section("reset held and released");
    drive(1'b1, 1'b0);
    run_cycles(5);
    drive(1'b1, 1'b1);
    run_cycles(WAKE_CYCLES + 6);
    drive(1'b0, 1'b0);
    run_cycles(2);
    drive(1'b1, 1'b0);
    run_cycles(2);
    drive(1'b1, 1'b1);
    run_cycles(WAKE_CYCLES + 6);
    end_section();

    // EN DROPPED AT EVERY COUNT
    // Each drop lasts three cycles and starts at a random phase within the count.
    begin_section("en dropped at every count");
    for (count = 0; count <= WAKE_CYCLES; count++) begin
      fresh_wake();
      into_count(count);
      advance(random_range(0, 2 * HALF_PERIOD - 3 * GUARD));
      drive(1'b0, 1'b1);
      run_cycles(3);
      drive(1'b1, 1'b1);
      run_cycles(WAKE_CYCLES + 4);
    end
    end_section();

    // EN LOW FOR LESS THAN A CLOCK PERIOD
    // Pulses inside the high phase, inside the low phase and across a rising edge, at
    // every count and in the synchroniser's stages.
    begin_section("short en low pulse");
    for (count = 0; count <= WAKE_CYCLES; count++) begin
      for (repeat_index = 0; repeat_index < 3; repeat_index++) begin
        fresh_wake();
        into_count(count);
        if (clk !== (repeat_index == 1)) to_next_boundary();
        width = random_range(2, HALF_PERIOD - 4 * GUARD);
        if (repeat_index == 2) begin
          advance(HALF_PERIOD - 3 * GUARD);
          width = random_range(4 * GUARD, 2 * HALF_PERIOD - 4 * GUARD);
        end
        drive(1'b0, 1'b1);
        advance(width);
        drive(1'b1, 1'b1);
        run_cycles(WAKE_CYCLES + 4);
      end
    end
    end_section();

    // EN HIGH FOR LESS THAN A CLOCK PERIOD
    // A glitch from power-down must leave the sequencer cleared, whether or not it
    // spans a rising edge.
    begin_section("short en high pulse");
    for (repeat_index = 0; repeat_index < 40; repeat_index++) begin
      drive(1'b0, 1'b1);
      run_cycles(2);
      advance(random_range(GUARD, 2 * HALF_PERIOD - GUARD));
      drive(1'b1, 1'b1);
      advance(random_range(2, 2 * HALF_PERIOD - 2 * GUARD));
      drive(1'b0, 1'b1);
      run_cycles(WAKE_CYCLES + 4);
    end
    end_section();

    // RESET IN MID-COUNT
    begin_section("reset in mid-count");
    for (count = 0; count <= WAKE_CYCLES; count++) begin
      fresh_wake();
      into_count(count);
      advance(random_range(0, 2 * HALF_PERIOD - 3 * GUARD));
      drive(1'b1, 1'b0);
      advance(count % 2 ? random_range(2, HALF_PERIOD) : 2 * HALF_PERIOD * 3);
      drive(1'b1, 1'b1);
      run_cycles(WAKE_CYCLES + 4);
    end
    end_section();

    // BACK-TO-BACK WAKES
    // en drops as dvalid rises, then rises again after a pulse, one cycle or two.
    begin_section("back-to-back wakes");
    for (repeat_index = 0; repeat_index < 12; repeat_index++) begin
      fresh_wake();
      into_count(WAKE_CYCLES);
      drive(1'b0, 1'b1);
      case (repeat_index % 3)
        0: advance(random_range(2, 2 * HALF_PERIOD - 2 * GUARD));
        1: run_cycles(1);
        default: run_cycles(2);
      endcase
      drive(1'b1, 1'b1);
      into_count(WAKE_CYCLES);
      drive(1'b0, 1'b1);
      advance(random_range(2, 2 * HALF_PERIOD));
    end
    end_section();

    // STOPPED CLOCK
    // The clock stops at every count, high at even counts and low at odd ones. At every
    // third count en also drops and returns while it is stopped.
    begin_section("stopped clock");
    for (count = 0; count <= WAKE_CYCLES; count++) begin
      fresh_wake();
      into_count(count);
      if (count % 2) advance(HALF_PERIOD);
      clock_running = 1'b0;
      run_cycles(10);
      if (count % 3 == 0) begin
        drive(1'b0, 1'b1);
        run_cycles(2);
        drive(1'b1, 1'b1);
        run_cycles(2);
      end
      clock_running = 1'b1;
      run_cycles(WAKE_CYCLES + 4);
    end
    drive(1'b0, 1'b1);
    run_cycles(2);
    clock_running = 1'b0;
    drive(1'b1, 1'b1);
    run_cycles(40);
    if (hold !== 1'b1 || dvalid !== 1'b0) fail("outputs moved without a clock");
    clock_running = 1'b1;
    run_cycles(WAKE_CYCLES + 4);
    end_section();

    // LONG WAKE
    // The counter must hold at WAKE_CYCLES well past the point where its register wraps.
    begin_section("long wake");
    fresh_wake();
    run_cycles(8 * WAKE_CYCLES);
    end_section();

    // SEEDED RANDOM SEQUENCES
    // en and rst_n dwell for random times, long enough while awake to reach dvalid about
    // half the time, and the clock stops and starts at random.
    begin_section("random sequences");
    wakes_to_dvalid = 0;
    for (repeat_index = 0; repeat_index < RANDOM_STEPS; repeat_index++) begin
      pick = random_range(0, 9);
      if (en === 1'b1 && rst_n === 1'b1)
        dwell = pick < 4 ? random_range(2, 8000) : pick < 8 ? random_range(8000, 16000)
                                                             : random_range(16000, 40000);
      else
        dwell = random_range(0, 3) ? random_range(2, 2 * HALF_PERIOD) : random_range(2, 3000);
      if (random_range(0, 9) == 0) begin
        offset = random_range(0, dwell);
        advance(offset);
        dwell -= offset;
        clock_running = !clock_running;
      end
      else if (!clock_running && random_range(0, 1)) clock_running = 1'b1;
      advance(dwell);

      pick = random_range(0, 9);
      if (en === 1'b1 && rst_n === 1'b1) begin
        if (pick < 7)      drive(1'b0, 1'b1);
        else if (pick < 9) drive(1'b1, 1'b0);
        else               drive(1'b0, 1'b0);
      end
      else if (pick < 8)   drive(1'b1, 1'b1);
      else if (pick < 9)   drive(1'b1, 1'b0);
      else                 drive(1'b0, 1'b1);
    end
    $display("random sequences reached dvalid %0d times", wakes_to_dvalid);
    if (wakes_to_dvalid < RANDOM_MIN_WAKES) fail("random sequences reached dvalid too rarely");
    end_section();

    $display("summary checks = %0d", checks);
    $display("summary failures = %0d", failures);
    $display("summary reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
