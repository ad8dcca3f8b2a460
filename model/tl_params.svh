// characterised parameters, included inside tl_tx and tl_rx

// each block uses only part of the table
// verilator lint_off UNUSEDPARAM
// verilator lint_off UNUSEDSIGNAL

localparam int FAST = 0;
localparam int SLOW = 1;

// per-range keys, currents in uA, times in ns, capacitance in fF
localparam int IDLE_LEVEL = 0;
localparam int ZERO_LEVEL = 1;
localparam int ONE_LEVEL = 2;
localparam int BIAS_LEVEL = 3;
localparam int TRIP_LOW = 4;
localparam int TRIP_HIGH = 5;
localparam int ENCODER_DELAY = 6;
localparam int ASSIST_SINK = 7;
localparam int ASSIST_SINK_WIDTH = 8;
localparam int ASSIST_SOURCE = 9;
localparam int ASSIST_SOURCE_WIDTH = 10;
// each pulse opens with a short step of its own current, inside its width
localparam int ASSIST_SINK_EARLY = 11;
localparam int ASSIST_SINK_EARLY_WIDTH = 12;
localparam int ASSIST_SOURCE_EARLY = 13;
localparam int ASSIST_SOURCE_EARLY_WIDTH = 14;
localparam int INPUT_CAPACITANCE = 15;
localparam int SLOPE_FACTOR = 16;
// each comparator edge has a charge in fC and a gate delay in ns, charge first
localparam int COMPARATOR_LOW_FALL = 17;
localparam int COMPARATOR_LOW_RISE = 19;
localparam int COMPARATOR_HIGH_RISE = 21;
localparam int COMPARATOR_HIGH_FALL = 23;
localparam int RANGE_KEYS = 25;

// keys of the whole block
localparam int BLOCK_BASE = 2 * RANGE_KEYS;
localparam int TEMPERATURE = BLOCK_BASE;
localparam int ROUTE_RESISTANCE = BLOCK_BASE + 1;
localparam int ROUTE_CAPACITANCE = BLOCK_BASE + 2;
localparam int DONE_RISE = BLOCK_BASE + 3;
localparam int DONE_FALL = BLOCK_BASE + 4;
localparam int ACK_RISE = BLOCK_BASE + 5;
localparam int ACK_FALL = BLOCK_BASE + 6;
localparam int NUMBERS = BLOCK_BASE + 7;

// An unknown current is carried as a large negative number, not as NaN, because Verilator sees a
// NaN change on every comparison and never settles an event control on it.
localparam real UNKNOWN_CURRENT = -1.0e30;

// a delay that marks an edge which did not complete in its block run
localparam real NOT_DECODED = -1.0;
localparam int CORNER = NUMBERS;

real parameter_value [0:NUMBERS - 1];
logic parameters_loaded = 1'b0;

// verilator lint_on UNUSEDPARAM
// verilator lint_on UNUSEDSIGNAL

function automatic logic unknown_current(input real value);
    return value != value || value < 0.1 * UNKNOWN_CURRENT;
endfunction

function automatic real range_value(input int range, input int kind);
    return parameter_value[range * RANGE_KEYS + kind];
endfunction

// currents in A
function automatic real level(input int range, input int kind);
    return range_value(range, kind) * 1.0e-6;
endfunction

// keys that may hold NOT_DECODED
function automatic logic delay_key(input int index);
    return index < BLOCK_BASE && index % RANGE_KEYS >= COMPARATOR_LOW_FALL;
endfunction

function automatic string key_name(input int index);
    string range;

    if (index == CORNER)
        return "corner";
    if (index >= BLOCK_BASE) begin
        case (index)
            TEMPERATURE: return "temp_c";
            ROUTE_RESISTANCE: return "route_ohm_per_mm";
            ROUTE_CAPACITANCE: return "route_ff_per_mm";
            DONE_RISE: return "done_rise_ns";
            DONE_FALL: return "done_fall_ns";
            ACK_RISE: return "ack_rise_ns";
            default: return "ack_fall_ns";
        endcase
    end

    range = index / RANGE_KEYS == FAST ? "fast" : "slow";
    case (index % RANGE_KEYS)
        IDLE_LEVEL: return {range, ".idle_ua"};
        ZERO_LEVEL: return {range, ".zero_ua"};
        ONE_LEVEL: return {range, ".one_ua"};
        BIAS_LEVEL: return {range, ".bias_ua"};
        TRIP_LOW: return {range, ".trip_low_ua"};
        TRIP_HIGH: return {range, ".trip_high_ua"};
        ENCODER_DELAY: return {range, ".encoder_delay_ns"};
        ASSIST_SINK: return {range, ".assist_sink_ua"};
        ASSIST_SINK_WIDTH: return {range, ".assist_sink_ns"};
        ASSIST_SOURCE: return {range, ".assist_source_ua"};
        ASSIST_SOURCE_WIDTH: return {range, ".assist_source_ns"};
        ASSIST_SINK_EARLY: return {range, ".assist_sink_early_ua"};
        ASSIST_SINK_EARLY_WIDTH: return {range, ".assist_sink_early_ns"};
        ASSIST_SOURCE_EARLY: return {range, ".assist_source_early_ua"};
        ASSIST_SOURCE_EARLY_WIDTH: return {range, ".assist_source_early_ns"};
        INPUT_CAPACITANCE: return {range, ".c_in_ff"};
        SLOPE_FACTOR: return {range, ".slope_factor"};
        COMPARATOR_LOW_FALL: return {range, ".comparator_low_fall_fc"};
        COMPARATOR_LOW_FALL + 1: return {range, ".comparator_low_fall_ns"};
        COMPARATOR_LOW_RISE: return {range, ".comparator_low_rise_fc"};
        COMPARATOR_LOW_RISE + 1: return {range, ".comparator_low_rise_ns"};
        COMPARATOR_HIGH_RISE: return {range, ".comparator_high_rise_fc"};
        COMPARATOR_HIGH_RISE + 1: return {range, ".comparator_high_rise_ns"};
        COMPARATOR_HIGH_FALL: return {range, ".comparator_high_fall_fc"};
        default: return {range, ".comparator_high_fall_ns"};
    endcase
endfunction

function automatic logic blank(input byte character);
    return character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13;
endfunction

function automatic logic digit(input byte character);
    return character >= "0" && character <= "9";
endfunction

// the n-th whitespace-separated word of a line, or an empty string
// $sscanf is not used because Verilator and Icarus count its conversions differently.
function automatic string word(input string line, input int position);
    int start;
    int stop;
    int found;

    found = 0;
    stop = 0;
    while (stop < line.len()) begin
        start = stop;
        while (start < line.len() && blank(line[start]))
            start++;
        stop = start;
        while (stop < line.len() && !blank(line[stop]))
            stop++;
        if (stop > start) begin
            if (found == position)
                return line.substr(start, stop - 1);
            found++;
        end
    end
    return "";
endfunction

// [+-]digits[.digits][e[+-]digits], with at least one mantissa digit
function automatic logic is_number(input string text);
    int index;
    int digits;

    index = 0;
    digits = 0;
    if (index < text.len() && (text[index] == "+" || text[index] == "-"))
        index++;
    while (index < text.len() && digit(text[index])) begin
        index++;
        digits++;
    end
    if (index < text.len() && text[index] == ".") begin
        index++;
        while (index < text.len() && digit(text[index])) begin
            index++;
            digits++;
        end
    end
    if (digits == 0)
        return 1'b0;

    if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
        index++;
        if (index < text.len() && (text[index] == "+" || text[index] == "-"))
            index++;
        digits = 0;
        while (index < text.len() && digit(text[index])) begin
            index++;
            digits++;
        end
        if (digits == 0)
            return 1'b0;
    end
    return index == text.len();
endfunction

task automatic read_parameters;
    string path;
    string line;
    string key;
    string text;
    string rest;
    int file;
    int line_number;
    int index;
    int found;
    real number;
    logic seen [0:CORNER];

    if (!$value$plusargs("trilink_params=%s", path))
        $fatal(1, "%m: no parameter file, give +trilink_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
        $fatal(1, "%m: cannot open %s", path);

    for (index = 0; index <= CORNER; index++)
        seen[index] = 1'b0;
    line_number = 0;
    while ($fgets(line, file) != 0) begin
        line_number++;
        key = word(line, 0);
        if (key.len() == 0 || key[0] == "#")
            continue;
        text = word(line, 1);
        rest = word(line, 2);
        if (text.len() == 0 || rest.len() != 0)
            $fatal(1, "%m: %s:%0d: expected a key and one value", path, line_number);

        found = -1;
        for (index = 0; index <= CORNER; index++)
            if (key == key_name(index))
                found = index;
        if (found < 0)
            $fatal(1, "%m: %s:%0d: unknown key %s", path, line_number, key);
        if (seen[found])
            $fatal(1, "%m: %s:%0d: %s given twice", path, line_number, key);
        seen[found] = 1'b1;
        if (found == CORNER)
            continue;

        if (!is_number(text))
            $fatal(1, "%m: %s:%0d: %s is not a number", path, line_number, text);
        number = text.atoreal();
        if (number < 0.0 && found != TEMPERATURE && !(number == NOT_DECODED && delay_key(found)))
            $fatal(1, "%m: %s:%0d: %s must not be negative", path, line_number, key);
        if (number <= 0.0 && found < BLOCK_BASE && (found % RANGE_KEYS == BIAS_LEVEL || found % RANGE_KEYS == SLOPE_FACTOR
                || found % RANGE_KEYS == INPUT_CAPACITANCE))
            $fatal(1, "%m: %s:%0d: %s must be positive", path, line_number, key);
        parameter_value[found] = number;
    end
    $fclose(file);

    for (index = 0; index <= CORNER; index++)
        if (!seen[index])
            $fatal(1, "%m: %s: no %s", path, key_name(index));
    parameters_loaded = 1'b1;
endtask
