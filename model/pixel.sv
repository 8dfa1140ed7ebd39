// Timed model of one Baoqen pixel, with its dead time and fixed phases from its corner's table.
`timescale 1ns/1ps

module pixel #(
    parameter string TABLE  = "model/corners.csv",
    parameter string CORNER = "tt",
    parameter int    SEED   = 1
) (
    input  logic gate,
    input  logic crst,
    input  logic photon,        // each rising edge is a photon arrival, kept with probability pdp
    input  real  vcon,          // V
    input  real  photon_rate,   // photons per ns
    input  real  pdp,
    input  real  dcr,           // counts per ns
    output logic out,
    output logic onset          // start of each detected cycle
);

    localparam real BOLTZMANN   = 1.380649e-23;
    localparam real CHARGE      = 1.602176634e-19;
    localparam real ONSET_WIDTH = 0.1;   // ns
    localparam real OUT_MINIMUM = 0.2;   // ns, shortest OUT pulse
    localparam int  COLUMNS     = 16;
    localparam int  MAX_FIELDS  = 32;

    // TABLE ROW
    real vdd;                // V
    real temp;               // C
    real slope;              // n
    real threshold;          // V
    real holdoff_k;          // ns
    real t_fixed;            // ns
    real onset_to_det;       // ns
    real onset_to_out;       // ns
    real out_fall;           // ns, OUT falls this long after the pixel is ready (may be negative)
    real crst_to_ready;      // ns
    real gate_to_ready;      // ns
    real rearm_to_ready;     // ns, the re-armed window before each ready
    real held_extension;     // ns, a held cycle ends this much after ready plus the dead time
    real gap_extension;      // ns, added to a cycle that starts at the previous ready
    real gap_decay;          // ns, the gap over which that addition falls by e
    bit  loaded = 0;

    string column_names [COLUMNS] = '{"corner", "vdd", "temp", "n", "vt", "k_ns", "t_fixed_ns",
                                      "onset_to_det_ns", "onset_to_out_ns", "out_fall_ns",
                                      "crst_to_ready_ns", "gate_to_ready_ns", "rearm_to_ready_ns",
                                      "held_extension_ns", "gap_extension_ns", "gap_decay_ns"};
    string fields [MAX_FIELDS];
    int    field_count;
    int    column_index [COLUMNS];

    // CSV PARSING
    // Codes rather than escapes, since Icarus reads "\r" as a plain r
    function automatic bit is_space(byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd13 || character == 8'd10;
    endfunction

    function automatic string trimmed(string text);
        int first, last;
        first = 0;
        last = text.len() - 1;
        while (first <= last && is_space(text[first])) first++;
        while (last >= first && is_space(text[last])) last--;
        if (last < first) return "";
        return text.substr(first, last);
    endfunction

    task automatic split(string line);
        int start;
        field_count = 0;
        start = 0;
        for (int i = 0; i <= line.len(); i++)
            if (i == line.len() || line[i] == ",") begin
                if (field_count == MAX_FIELDS)
                    $fatal(1, "pixel: %s has a line of more than %0d fields", TABLE, MAX_FIELDS);
                if (i > start) fields[field_count] = trimmed(line.substr(start, i - 1));
                else fields[field_count] = "";
                field_count++;
                start = i + 1;
            end
    endtask

    // Strict decimal syntax, since $sscanf and atoreal read the leading number of "1.2x" and
    // turn "nan" into zero.
    function automatic bit is_number(string text);
        int i, digits, exponent_digits;
        i = 0;
        digits = 0;
        exponent_digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                exponent_digits++;
            end
            if (exponent_digits == 0) return 0;
        end
        return i == text.len();
    endfunction

    function automatic real number(int column);
        string text;
        text = fields[column_index[column]];
        if (!is_number(text))
            $fatal(1, "pixel: %s, corner %s: %s is \"%s\", not a number", TABLE, CORNER,
                   column_names[column], text);
        return text.atoreal();
    endfunction

    function automatic real time_of(int column);
        real value;
        value = number(column);
        if (value < 0)
            $fatal(1, "pixel: %s, corner %s: %s is %g, a negative time", TABLE, CORNER,
                   column_names[column], value);
        return value;
    endfunction

    // TABLE
    task automatic load_table;
        int    descriptor, found;
        string line;
        bit    have_header;

        descriptor = $fopen(TABLE, "r");
        if (descriptor == 0) $fatal(1, "pixel: cannot open the table %s", TABLE);
        have_header = 0;
        found = 0;
        while ($fgets(line, descriptor) != 0) begin
            line = trimmed(line);
            if (line.len() == 0 || line[0] == "#") continue;
            split(line);
            if (!have_header) begin
                foreach (column_index[column]) column_index[column] = -1;
                for (int i = 0; i < field_count; i++)
                    foreach (column_names[column])
                        if (fields[i] == column_names[column]) begin
                            if (column_index[column] != -1)
                                $fatal(1, "pixel: %s repeats the column %s", TABLE,
                                       column_names[column]);
                            column_index[column] = i;
                        end
                foreach (column_index[column])
                    if (column_index[column] == -1)
                        $fatal(1, "pixel: %s has no column %s", TABLE, column_names[column]);
                have_header = 1;
                continue;
            end
            if (field_count != COLUMNS)
                $fatal(1, "pixel: %s has a row of %0d fields against %0d columns: %s", TABLE,
                       field_count, COLUMNS, line);
            if (fields[column_index[0]] != CORNER) continue;
            found++;
            vdd           = number(1);
            temp          = number(2);
            slope         = number(3);
            threshold     = number(4);
            holdoff_k     = time_of(5);
            t_fixed       = time_of(6);
            onset_to_det  = time_of(7);
            onset_to_out  = time_of(8);
            out_fall      = number(9);
            crst_to_ready = time_of(10);
            gate_to_ready = time_of(11);
            rearm_to_ready = time_of(12);
            held_extension = number(13);
            gap_extension  = time_of(14);
            gap_decay      = time_of(15);
        end
        $fclose(descriptor);

        if (!have_header) $fatal(1, "pixel: %s is empty", TABLE);
        if (found == 0) $fatal(1, "pixel: %s has no row for corner %s", TABLE, CORNER);
        if (found > 1) $fatal(1, "pixel: %s has %0d rows for corner %s", TABLE, found, CORNER);
        if (vdd <= 0 || slope <= 0 || temp <= -273.15)
            $fatal(1, "pixel: %s, corner %s: vdd %g, n %g and temp %g must be physical", TABLE,
                   CORNER, vdd, slope, temp);
        if (onset_to_out < onset_to_det)
            $fatal(1, "pixel: %s, corner %s: OUT (%g ns) cannot rise before DET (%g ns)", TABLE,
                   CORNER, onset_to_out, onset_to_det);
        if (out_fall >= onset_to_out)
            $fatal(1, "pixel: %s, corner %s: OUT falls %g ns after a cycle, into the next pulse",
                   TABLE, CORNER, out_fall);
        if (gap_extension > 0 && gap_decay == 0)
            $fatal(1, "pixel: %s, corner %s: gap_extension_ns of %g needs a gap_decay_ns", TABLE,
                   CORNER, gap_extension);
        if (t_fixed + held_extension < onset_to_out + OUT_MINIMUM)
            $fatal(1, "pixel: %s, corner %s: held_extension_ns of %g ends a held cycle before %s",
                   TABLE, CORNER, held_extension, "its pulse");
    endtask

    // DEAD TIME
    // EKV-type starving current: I ~ ln^2(1 + exp((VDD - VCON - VT) / (2 n Ut))), and the
    // hold-off is K over that. The table's n is fitted, because the kit card's NFACTOR for the
    // starving pfet_01v8_lvt (2.54) misses the ss_cold sweep by 7%.
    function automatic real dead_time(real control);
        real thermal, argument, log_term;
        if (holdoff_k == 0) return t_fixed;
        thermal = BOLTZMANN * (temp + 273.15) / CHARGE;
        argument = (vdd - control - threshold) / (2.0 * slope * thermal);
        if (argument > 40.0) log_term = argument;
        else if (argument < -40.0) log_term = $exp(argument);
        else log_term = $ln(1.0 + $exp(argument));
        if (log_term * log_term == 0.0)
            $fatal(1, "pixel: the hold-off at VCON %g V is unbounded at corner %s", control, CORNER);
        return t_fixed + holdoff_k / (log_term * log_term);
    endfunction

    // RANDOM NUMBERS
    // xorshift64* seeded through splitmix64, giving uniforms in (0, 1)
    bit [63:0] state;

    function automatic bit [63:0] splitmix(bit [63:0] value);
        value = value + 64'h9E3779B97F4A7C15;
        value = (value ^ (value >> 30)) * 64'hBF58476D1CE4E5B9;
        value = (value ^ (value >> 27)) * 64'h94D049BB133111EB;
        return value ^ (value >> 31);
    endfunction

    function real uniform();
        bit [63:0] scrambled;
        state = state ^ (state >> 12);
        state = state ^ (state << 25);
        state = state ^ (state >> 27);
        scrambled = state * 64'h2545F4914F6CDD1D;
        return (real'(scrambled[63:11]) + 0.5) / 9007199254740992.0;
    endfunction

    function real exponential(real rate);
        return -$ln(uniform()) / rate;
    endfunction

    // ARRIVALS
    // Detected photons are drawn at photon_rate * pdp, which is the Poisson process left by
    // keeping each arrival with probability PDP. A change of either redraws the next arrival,
    // which is exact for a Poisson process. Each draw gets a new tag, and a pending arrival
    // whose tag is stale is ignored.
    event photon_arrival;
    event dark_arrival;
    int   photon_tag = 0;
    int   photon_due = 0;
    int   dark_tag   = 0;
    int   dark_due   = 0;

    task automatic draw_photon;
        if (photon_rate < 0) $fatal(1, "pixel: photon_rate is %g per ns", photon_rate);
        if (!(pdp >= 0 && pdp <= 1)) $fatal(1, "pixel: pdp is %g", pdp);
        photon_tag++;
        if (photon_rate * pdp > 0) photon_due <= #(exponential(photon_rate * pdp)) photon_tag;
    endtask

    task automatic draw_dark;
        if (dcr < 0) $fatal(1, "pixel: dcr is %g per ns", dcr);
        dark_tag++;
        if (dcr > 0) dark_due <= #(exponential(dcr)) dark_tag;
    endtask

    always @(photon_rate or pdp) if (loaded) draw_photon();
    always @(dcr) if (loaded) draw_dark();

    always @(photon_due)
        if (photon_due == photon_tag) begin
            -> photon_arrival;
            avalanche();
            draw_photon();
        end

    always @(dark_due)
        if (dark_due == dark_tag) begin
            -> dark_arrival;
            avalanche();
            draw_dark();
        end

    // A PDP of 1 keeps every edge without a draw, so a bench that replays a photon train leaves
    // the generator's sequence as it was.
    always @(posedge photon) if (loaded) begin
        if (!(pdp >= 0 && pdp <= 1)) $fatal(1, "pixel: pdp is %g", pdp);
        if (pdp == 1.0 || uniform() < pdp) avalanche();
    end

    // CYCLE
    // busy: a cycle or a gate-OFF is under way and no avalanche can start
    // detected: DET is high, so a CRST edge sets REQ
    // held: an avalanche in the re-armed window waits for the reset to let go
    bit  busy = 0;
    bit  detected = 0;
    bit  request = 0;
    bit  held = 0;
    int  cycle_tag = 0;
    int  det_due = 0;
    int  ready_tag = 0;
    int  ready_due = 0;
    int  fall_due = 0;
    real onset_time = 0;
    real natural_ready = 0;
    real ready_time = 0;
    real fall_after_ready = 0;
    real hold_from = 0;
    real last_ready = -1.0e9;
    real gate_rise_time = -1;

    initial begin
        out = 0;
        onset = 0;
        load_table();
        state = splitmix(64'(SEED));
        if (state == 0) state = 64'h1;
        loaded = 1;
        // GATE low or unknown at the start is a gate-OFF with its hold-off long expired
        if (gate !== 1'b1) begin
            busy = 1;
            detected = 1;
        end
        draw_photon();
        draw_dark();
    end

    // An OUT fall due before the end of the cycle is cancelled with it by a gate-OFF. One due
    // after it is left to the end of the cycle, when it can no longer be cancelled.
    // The re-armed window is the last rearm_to_ready before whichever ready is in force, because
    // the hold-off's own reset, a CRST edge and gate-ON all pull the anode down through the same
    // NMOS. A photon is judged against the ready scheduled when it lands, so one before a CRST
    // edge or in gate-OFF never opens the window of the ready that the edge brings.
    task automatic schedule_ready(real when);
        real fall;
        ready_tag++;
        ready_time = when;
        hold_from = when - rearm_to_ready;
        fall = when + out_fall;
        if (fall < onset_time + onset_to_out + OUT_MINIMUM)
            fall = onset_time + onset_to_out + OUT_MINIMUM;
        if (fall < $realtime) fall = $realtime;
        fall_after_ready = fall - when;
        ready_due <= #(when - $realtime) ready_tag;
        if (fall_after_ready <= 0) fall_due <= #(fall - $realtime) ready_tag;
    endtask

    // The hold-off's starving node recharges after each cycle, so a cycle that starts soon after
    // the previous ready runs longer. A held cycle's own extension already holds that part.
    function automatic real recovery(real gap);
        if (gap_extension == 0) return 0;
        return gap_extension * $exp(-gap / gap_decay);
    endfunction

    task automatic start_cycle(bit avalanche, real extension);
        busy = 1;
        detected = 0;
        request = 0;
        held = 0;
        cycle_tag++;
        onset_time = $realtime;
        natural_ready = $realtime + extension + dead_time(vcon);
        if (avalanche) begin
            onset <= 1'b1;
            onset <= #(ONSET_WIDTH) 1'b0;
        end
        det_due <= #(onset_to_det) cycle_tag;
    endtask

    task automatic avalanche;
        if (gate !== 1'b1) return;
        if (!busy) begin
            start_cycle(1, recovery($realtime - last_ready));
            schedule_ready(natural_ready);
        end else if (rearm_to_ready > 0 && $realtime >= hold_from)
            held = 1;
    endtask

    // Each detection is decided as DET rises, so a pulse that has started runs to its reset.
    always @(det_due)
        if (det_due == cycle_tag && busy) begin
            detected = 1;
            if (gate === 1'b1) out <= #(onset_to_out - onset_to_det) 1'b1;
        end

    always @(fall_due)
        if (fall_due == ready_tag) out = 0;

    // A held avalanche shows as the reset lets go and starts a cycle that the fight with the
    // reset has lengthened.
    always @(ready_due)
        if (ready_due == ready_tag && gate === 1'b1) begin
            busy = 0;
            detected = 0;
            request = 0;
            last_ready = $realtime;
            if (fall_after_ready > 0) out <= #(fall_after_ready) 1'b0;
            if (held) begin
                start_cycle(1, held_extension);
                schedule_ready(natural_ready);
            end
        end

    // GATE
    // A gate-OFF forces the quench, so an idle pixel starts a cycle with no pulse, a cycle in
    // progress waits for gate-ON with OUT held, and a held avalanche is quenched.
    always @(gate) if (loaded) begin
        if (gate === 1'b1) begin
            gate_rise_time = $realtime;
            if (busy) begin
                if (request || natural_ready < $realtime + gate_to_ready)
                    schedule_ready($realtime + gate_to_ready);
                else
                    schedule_ready(natural_ready);
            end
        end else begin
            if (!busy) start_cycle(0, 0);
            held = 0;
            ready_tag++;
        end
    end

    // CRST
    // An edge sets REQ only once DET is high, so an edge that comes with the onset is lost.
    always @(posedge crst) if (loaded && busy && detected) begin
        request = 1;
        if (gate === 1'b1) begin
            if (gate_rise_time == $realtime) begin
                if ($realtime + gate_to_ready < ready_time) schedule_ready($realtime + gate_to_ready);
            end else if ($realtime + crst_to_ready < ready_time)
                schedule_ready($realtime + crst_to_ready);
        end
    end

endmodule
