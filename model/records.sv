// ============================================================================
// records.sv          Error rate, uniqueness and single-die records
// ============================================================================

module records;

  timeunit 1ns;
  timeprecision 1ps;

  localparam int ENROLL         = 0;
  localparam int CORNER         = 1;
  localparam int MAX_CHALLENGES = 4096;
  localparam int MAX_DIES       = 64;
  localparam int COUNTS         = 512;   // ocpuf_model saturates COUNT at 511

`ifdef VERILATOR
  import "DPI-C" function real cpu_seconds();
`endif

  logic       resp;
  logic       overflow;
  logic [8:0] count;
  logic       lapclk;
  logic [7:0] taps;

  ocpuf_model model (
      .EN      (1'b0),
      .CLK     (1'b1),
      .CHAL    (24'd0),
      .THRESH  (9'd0),
      .RESP    (resp),
      .OVERFLOW(overflow),
      .COUNT   (count),
      .LAPCLK  (lapclk),
      .TAPS    (taps)
  );

  // --------------------------------------------------------------------------
  // Upper bound of the error rate
  // --------------------------------------------------------------------------

  // Log of the gamma function (Lanczos, g = 7, nine terms)
  function automatic real log_gamma(input real x);
    /*verilator no_inline_task*/
    real coefficients [9];
    real sum;
    real t;
    coefficients = '{0.99999999999980993, 676.5203681218851, -1259.1392167224028, 771.32342877765313,
                     -176.61502916214059, 12.507343278686905, -0.13857109526572012,
                     9.9843695780195716e-6, 1.5056327351493116e-7};
    x   = x - 1.0;
    sum = coefficients[0];
    for (int i = 1; i < 9; i++) sum += coefficients[i] / (x + i);
    t = x + 7.5;
    return 0.91893853320467274 + (x + 0.5) * $ln(t) - t + $ln(sum);
  endfunction

  // Continued fraction of the incomplete beta function (modified Lentz)
  function automatic real beta_fraction(input real a, input real b, input real x);
    /*verilator no_inline_task*/
    real c, d, h, step, m2, aa;
    real tiny;
    tiny = 1.0e-300;
    c    = 1.0;
    d    = 1.0 - (a + b) * x / (a + 1.0);
    if (d < tiny && d > -tiny) d = tiny;
    d = 1.0 / d;
    h = d;
    for (int m = 1; m <= 100000; m++) begin
      m2 = 2.0 * m;
      aa = m * (b - m) * x / ((a + m2 - 1.0) * (a + m2));
      d  = 1.0 + aa * d;
      if (d < tiny && d > -tiny) d = tiny;
      c = 1.0 + aa / c;
      if (c < tiny && c > -tiny) c = tiny;
      d = 1.0 / d;
      h = h * d * c;
      aa = -(a + m) * (a + b + m) * x / ((a + m2) * (a + m2 + 1.0));
      d  = 1.0 + aa * d;
      if (d < tiny && d > -tiny) d = tiny;
      c = 1.0 + aa / c;
      if (c < tiny && c > -tiny) c = tiny;
      d    = 1.0 / d;
      step = d * c;
      h    = h * step;
      if (step - 1.0 < 1.0e-13 && step - 1.0 > -1.0e-13) return h;
    end
    $fatal(1, "incomplete beta did not converge (a = %g, b = %g, x = %g)", a, b, x);
    return h;
  endfunction

  // Regularized incomplete beta I_x(a, b)
  function automatic real incomplete_beta(input real a, input real b, input real x);
    /*verilator no_inline_task*/
    real front;
    if (x <= 0.0) return 0.0;
    if (x >= 1.0) return 1.0;
    front = $exp(log_gamma(a + b) - log_gamma(a) - log_gamma(b) + a * $ln(x) + b * $ln(1.0 - x));
    if (x < (a + 1.0) / (a + b + 2.0)) return front * beta_fraction(a, b, x) / a;
    return 1.0 - front * beta_fraction(b, a, 1.0 - x) / b;
  endfunction

  // Exact one-sided 95% binomial bound for k flips in n pairs, k and n real:
  // the p at which P(X <= k) = 0.05, that is I_p(k + 1, n - k) = 0.95.
  function automatic real binomial_upper(input real flips, input real pairs);
    /*verilator no_inline_task*/
    real low, high, middle;
    if (pairs <= 0.0) return 1.0;
    if (flips >= pairs) return 1.0;
    low  = 0.0;
    high = 1.0;
    for (int i = 0; i < 200; i++) begin
      middle = 0.5 * (low + high);
      if (incomplete_beta(flips + 1.0, pairs - flips, middle) < 0.95) low = middle;
      else high = middle;
    end
    return high;
  endfunction

  // The die is the independent unit. Over D dies with n_i accepted pairs and
  // f_i flips (n = sum n_i, f = sum f_i, p = f / n):
  //   V_die  = D / (D - 1) * sum (f_i - p n_i)^2 / n^2   (ratio estimator)
  //   V_bin  = p (1 - p) / n
  //   deff   = max(1, V_die / V_bin), 1 when f = 0 or D < 2
  //   ber    = binomial_upper(f / deff, n / deff)
  // so flips that cluster in a few dies count as fewer independent pairs.
  real tally_dies;
  real tally_pairs;
  real tally_flips;
  real tally_flips_squared;
  real tally_cross;
  real tally_pairs_squared;

  task automatic tally_clear();
    tally_dies          = 0.0;
    tally_pairs         = 0.0;
    tally_flips         = 0.0;
    tally_flips_squared = 0.0;
    tally_cross         = 0.0;
    tally_pairs_squared = 0.0;
  endtask

  task automatic tally_add(input real pairs, input real flips);
    tally_dies          += 1.0;
    tally_pairs         += pairs;
    tally_flips         += flips;
    tally_flips_squared += flips * flips;
    tally_cross         += flips * pairs;
    tally_pairs_squared += pairs * pairs;
  endtask

  task automatic tally_bound(output real ber, output real ber_point, output real design_effect);
    real p;
    real spread;
    real die_variance;
    real binomial_variance;
    ber_point     = (tally_pairs > 0.0) ? tally_flips / tally_pairs : 0.0;
    design_effect = 1.0;
    p             = ber_point;
    if (tally_flips > 0.0 && tally_dies >= 2.0 && p < 1.0) begin
      spread            = tally_flips_squared - 2.0 * p * tally_cross + p * p * tally_pairs_squared;
      die_variance      = tally_dies / (tally_dies - 1.0) * spread / (tally_pairs * tally_pairs);
      binomial_variance = p * (1.0 - p) / tally_pairs;
      if (die_variance > binomial_variance) design_effect = die_variance / binomial_variance;
    end
    ber = binomial_upper(tally_flips / design_effect, tally_pairs / design_effect);
  endtask

  // --------------------------------------------------------------------------
  // Helpers
  // --------------------------------------------------------------------------

  function automatic real now_cpu();
`ifdef VERILATOR
    return cpu_seconds();
`else
    return 0.0;
`endif
  endfunction

  function automatic bit is_hex(input string text);
    if (text.len() == 0 || text.len() > 6) return 1'b0;
    for (int i = 0; i < text.len(); i++)
      if (!((text[i] >= "0" && text[i] <= "9") || (text[i] >= "a" && text[i] <= "f")
            || (text[i] >= "A" && text[i] <= "F")))
        return 1'b0;
    return 1'b1;
  endfunction

  // Whitespace-separated words of a line, the first two kept
  task automatic split_words(input string text, output int words, output string first, output string second);
    bit in_word;
    words   = 0;
    first   = "";
    second  = "";
    in_word = 1'b0;
    for (int i = 0; i < text.len(); i++)
      if (model.is_blank(text[i])) begin
        in_word = 1'b0;
      end else begin
        if (!in_word) words++;
        in_word = 1'b1;
        if (words == 1) first = {first, text.substr(i, i)};
        else if (words == 2) second = {second, text.substr(i, i)};
      end
  endtask

  task automatic require(input bit condition, input string problem);
    if (!condition) $fatal(1, "ocpuf_records: %s", problem);
  endtask

  // --------------------------------------------------------------------------
  // Records
  // --------------------------------------------------------------------------

  string       enroll_path;
  string       corner_path;
  string       die_path;
  string       tally_path;
  string       challenge_text;
  logic [63:0] seed;
  int          thresh;
  longint      pairs_wanted;
  int          dies_wanted;
  int          challenge_total;
  bit          with_jitter;
  bit          with_histogram;
  longint      evaluations;
  real         start_cpu;
  logic [23:0] challenge_list [MAX_CHALLENGES];
  bit          unique_resp    [MAX_DIES][MAX_CHALLENGES];
  bit          unique_valid   [MAX_DIES][MAX_CHALLENGES];
  longint      enroll_collapsed [COUNTS];
  longint      enroll_running   [COUNTS];

  // Outcome of the last evaluation
  int          outcome_count;
  bit          outcome_resp;
  bit          outcome_overflow;
  bit          outcome_collapsed;
  real         outcome_collapse_ns;

  task automatic evaluate(input int slot, input logic [23:0] challenge);
    model.select_path(slot, challenge);
    model.race(slot, thresh, with_jitter, 1'b0, outcome_count, outcome_resp, outcome_overflow,
               outcome_collapsed, outcome_collapse_ns);
    evaluations++;
  endtask

  // Bound from given counts, one "accepted flips" line a die
  task automatic run_tally();
    int    fd;
    int    fields;
    real   pairs;
    real   flips;
    real   ber;
    real   ber_point;
    real   design_effect;
    string line;
    string first;
    string second;
    tally_clear();
    fd = $fopen(tally_path, "r");
    require(fd != 0, $sformatf("cannot open %s", tally_path));
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      if (model.trim(line) == "") continue;
      split_words(line, fields, first, second);
      require(fields == 2 && model.is_number(first) && model.is_number(second),
              $sformatf("garbled tally line: %s", model.trim(line)));
      pairs = first.atoreal();
      flips = second.atoreal();
      require(pairs >= flips && flips >= 0.0, $sformatf("flips outside 0 to pairs: %s", model.trim(line)));
      tally_add(pairs, flips);
    end
    $fclose(fd);
    require(tally_dies > 0.0, $sformatf("no dies in %s", tally_path));
    tally_bound(ber, ber_point, design_effect);
    $display("ber = %.6e", ber);
    $display("ber_point = %.6e", ber_point);
    $display("flips = %0d", longint'(tally_flips));
    $display("accepted_pairs = %0d", longint'(tally_pairs));
    $display("dies = %0d", longint'(tally_dies));
    $display("design_effect = %.4f", design_effect);
  endtask

  // One die from a file and one challenge, without draws or residual
  task automatic run_single();
    logic [23:0] challenge;
    int          fields;
    require(challenge_text != "", "+challenge=HEX is needed");
    require(is_hex(challenge_text), $sformatf("not a 24-bit hexadecimal challenge: %s", challenge_text));
    fields = $sscanf(challenge_text, "%h", challenge);
    require(fields == 1, $sformatf("not a 24-bit hexadecimal challenge: %s", challenge_text));
    model.read_die(die_path);
    model.clear_residual(CORNER);
    model.build_cells(CORNER);
    evaluate(CORNER, challenge);
    $display("count = %0d", outcome_count);
    $display("resp = %0d", outcome_resp);
    $display("overflow = %0d", outcome_overflow);
    if (outcome_collapsed) begin
      $display("collapse_ns = %.4f", outcome_collapse_ns);
      $display("collapse_stage = %0d", model.race_stage);
    end else begin
      $display("collapse_ns = nan");
      $display("collapse_stage = nan");
    end
  endtask

  // Enrollment counts, one line a count that occurs, collapsed runs apart
  // from those halted or still running when CLK rises
  task automatic print_histogram(input longint total);
    for (int n = 0; n < COUNTS; n++)
      if (enroll_collapsed[n] > 0) $display("enroll_collapsed %0d = %0d", n, enroll_collapsed[n]);
    for (int n = 0; n < COUNTS; n++)
      if (enroll_running[n] > 0) $display("enroll_running %0d = %0d", n, enroll_running[n]);
    $display("enroll_evaluations = %0d", total);
  endtask

  // Error rate: each pair enrolled at tt, then evaluated at the corner with
  // fresh jitter, die by die until enough pairs are accepted at both
  task automatic run_error_rate();
    longint pairs_total;
    longint accepted;
    longint flips;
    longint die_accepted;
    longint die_flips;
    int     die;
    bit     golden;
    real    ber;
    real    ber_point;
    real    design_effect;
    require(enroll_path != "", "+enroll=PARAMS is needed with +pairs");
    model.read_params(ENROLL, enroll_path);
    model.check_sigmas();
    tally_clear();
    pairs_total = 0;
    accepted    = 0;
    flips       = 0;
    die         = 0;
    for (int n = 0; n < COUNTS; n++) begin
      enroll_collapsed[n] = 0;
      enroll_running[n]   = 0;
    end
    while (accepted < pairs_wanted) begin
      model.draw_die(seed, die, ENROLL);
      model.draw_residual(seed, die, ENROLL);
      model.build_cells(ENROLL);
      model.draw_residual(seed, die, CORNER);
      model.build_cells(CORNER);
      die_accepted = 0;
      die_flips    = 0;
      for (int c = 0; c < challenge_total; c++) begin
        pairs_total++;
        evaluate(ENROLL, challenge_list[c]);
        if (outcome_collapsed) enroll_collapsed[outcome_count]++;
        else enroll_running[outcome_count]++;
        if (outcome_overflow) continue;
        golden = outcome_resp;
        evaluate(CORNER, challenge_list[c]);
        if (outcome_overflow) continue;
        die_accepted++;
        if (outcome_resp != golden) die_flips++;
      end
      tally_add(real'(die_accepted), real'(die_flips));
      accepted += die_accepted;
      flips    += die_flips;
      die++;
      require(die < 100 || accepted > 0, "no pair is accepted in 100 dies");
    end
    tally_bound(ber, ber_point, design_effect);
    $display("ber = %.6e", ber);
    $display("ber_point = %.6e", ber_point);
    $display("flips = %0d", flips);
    $display("accepted_pairs = %0d", accepted);
    $display("pairs = %0d", pairs_total);
    $display("dies = %0d", die);
    $display("discard_pct = %.3f", 100.0 * real'(pairs_total - accepted) / real'(pairs_total));
    $display("design_effect = %.4f", design_effect);
    if (with_histogram) print_histogram(pairs_total);
  endtask

  // Uniqueness and uniformity over accepted responses at the corner alone
  task automatic run_uniqueness();
    real ones;
    real answered;
    real distance_sum;
    int  compared;
    int  shared;
    int  differ;
    require(dies_wanted >= 2 && dies_wanted <= MAX_DIES, "+dies must lie in 2 to 64");
    ones     = 0.0;
    answered = 0.0;
    for (int d = 0; d < dies_wanted; d++) begin
      model.draw_die(seed, d, CORNER);
      model.draw_residual(seed, d, CORNER);
      model.build_cells(CORNER);
      for (int c = 0; c < challenge_total; c++) begin
        evaluate(CORNER, challenge_list[c]);
        unique_resp[d][c]  = outcome_resp;
        unique_valid[d][c] = !outcome_overflow;
        if (!outcome_overflow) begin
          answered += 1.0;
          if (outcome_resp) ones += 1.0;
        end
      end
    end

    // Mean over die pairs of the distance on the challenges both accept
    distance_sum = 0.0;
    compared     = 0;
    for (int i = 0; i < dies_wanted; i++)
      for (int j = i + 1; j < dies_wanted; j++) begin
        shared = 0;
        differ = 0;
        for (int c = 0; c < challenge_total; c++)
          if (unique_valid[i][c] && unique_valid[j][c]) begin
            shared++;
            if (unique_resp[i][c] != unique_resp[j][c]) differ++;
          end
        if (shared > 0) begin
          distance_sum += real'(differ) / real'(shared);
          compared++;
        end
      end
    require(compared > 0 && answered > 0.0, "no challenge is accepted by two dies");
    $display("inter_hd = %.4f", distance_sum / compared);
    $display("ones = %.4f", ones / answered);
    if (pairs_wanted == 0) begin
      $display("accepted_pairs = %0d", longint'(answered));
      $display("pairs = %0d", dies_wanted * challenge_total);
      $display("dies = %0d", dies_wanted);
      $display("discard_pct = %.3f", 100.0 * (1.0 - answered / (dies_wanted * challenge_total)));
    end
  endtask

  // No $finish: Verilator goes on past it to the end of the block
  initial begin : run
    int value;

    // Arguments
    if (!$value$plusargs("enroll=%s", enroll_path)) enroll_path = "";
    if (!$value$plusargs("corner=%s", corner_path)) corner_path = "";
    if (!$value$plusargs("die=%s", die_path)) die_path = "";
    if (!$value$plusargs("tally=%s", tally_path)) tally_path = "";
    if (!$value$plusargs("challenge=%s", challenge_text)) challenge_text = "";
    if ($value$plusargs("seed=%d", value)) seed = 64'(value);
    else seed = 64'd1;
    if (!$value$plusargs("thresh=%d", thresh)) thresh = 16;
    if ($value$plusargs("pairs=%d", value)) pairs_wanted = longint'(value);
    else pairs_wanted = 0;
    if (!$value$plusargs("dies=%d", dies_wanted)) dies_wanted = 0;
    if (!$value$plusargs("challenges=%d", challenge_total)) challenge_total = 1024;
    with_jitter = !$test$plusargs("nojitter");
    with_histogram = $test$plusargs("histogram");
    require(thresh >= 0 && thresh <= 511, "+thresh must lie in 0 to 511");
    require(challenge_total >= 1 && challenge_total <= MAX_CHALLENGES, "+challenges must lie in 1 to 4096");
    evaluations = 0;

    if (tally_path != "") begin
      run_tally();
    end else begin
      require(corner_path != "", "+corner=PARAMS is needed");
      model.read_params(CORNER, corner_path);
      model.seed_stream(model.JITTER_STREAM, model.stream_key(seed, model.JITTER_KEY, 64'd0));
      if (die_path != "") begin
        run_single();
      end else begin
        require(pairs_wanted > 0 || dies_wanted > 0, "+pairs=N or +dies=N is needed");
        require(!with_histogram || pairs_wanted > 0, "+histogram needs +pairs=N");
        model.seed_stream(model.CHALLENGE_STREAM, model.stream_key(seed, model.CHALLENGE_KEY, 64'd0));
        for (int c = 0; c < challenge_total; c++) model.next_challenge(challenge_list[c]);
        start_cpu = now_cpu();
        if (pairs_wanted > 0) run_error_rate();
        if (dies_wanted > 0) run_uniqueness();
        $display("evaluations = %0d", evaluations);
`ifdef VERILATOR
        $display("cpu_s = %.2f", now_cpu() - start_cpu);
`endif
      end
    end
  end

endmodule
