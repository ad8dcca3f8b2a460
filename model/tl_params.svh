// characterised levels and latencies, included inside tl_tx and tl_rx

// each block uses only part of the table
// verilator lint_off UNUSEDPARAM
// verilator lint_off UNUSEDSIGNAL

localparam int FAST = 0;
localparam int SLOW = 1;

// level keys, per range
localparam int IDLE_LEVEL = 0;
localparam int ZERO_LEVEL = 1;
localparam int ONE_LEVEL = 2;
localparam int BIAS_LEVEL = 3;
localparam int TRIP_LOW = 4;
localparam int TRIP_HIGH = 5;
localparam int ASSIST_SINK = 6;
localparam int ASSIST_SINK_WIDTH = 7;
localparam int ASSIST_SOURCE = 8;
localparam int ASSIST_SOURCE_WIDTH = 9;
localparam int LEVEL_KEYS = 10;

// latency modes
localparam int ASSISTED = 0;
localparam int PLAIN = 1;

// latency keys, per range, mode and route
localparam int FIRST = 0;     // first0, first1
localparam int PAIR = 2;      // 00, 01, 10, 11
localparam int RELEASE = 6;   // release0, release1
localparam int LATENCY_KEYS = 8;

localparam int LATENCY_BASE = 2 * LEVEL_KEYS;
localparam int LINK_BASE = LATENCY_BASE + 2 * 2 * 2 * LATENCY_KEYS;
localparam int DONE_RISE = LINK_BASE;
localparam int DONE_FALL = LINK_BASE + 1;
localparam int ACK_RISE = LINK_BASE + 2;
localparam int ACK_FALL = LINK_BASE + 3;
localparam int NUMBERS = LINK_BASE + 4;

// a symbol latency that marks a symbol which did not complete in the block run
localparam real NOT_DECODED = -1.0;
localparam int CORNER = NUMBERS;

real parameter_value [0:NUMBERS - 1];
logic parameters_loaded = 1'b0;

// verilator lint_on UNUSEDPARAM
// verilator lint_on UNUSEDSIGNAL

function automatic real level(input int range, input int kind);
    return parameter_value[range * LEVEL_KEYS + kind] * 1.0e-6;
endfunction

// pulse widths are in ns, so they skip the scaling of level
function automatic real pulse_width(input int range, input int kind);
    return parameter_value[range * LEVEL_KEYS + kind];
endfunction

function automatic real latency(input int range, input int mode, input logic long_route, input int kind);
    return parameter_value[LATENCY_BASE + ((2 * range + mode) * 2 + (long_route ? 0 : 1)) * LATENCY_KEYS + kind];
endfunction

function automatic logic assist_key(input int index);
    return index < LATENCY_BASE && index % LEVEL_KEYS >= ASSIST_SINK;
endfunction

function automatic string key_name(input int index);
    string range;
    string mode;
    string route;
    int kind;

    if (index == CORNER)
        return "corner";
    if (index >= LINK_BASE) begin
        case (index)
            DONE_RISE: return "done_rise_ns";
            DONE_FALL: return "done_fall_ns";
            ACK_RISE: return "ack_rise_ns";
            default: return "ack_fall_ns";
        endcase
    end

    if (index < LATENCY_BASE) begin
        range = index / LEVEL_KEYS == FAST ? "fast" : "slow";
        case (index % LEVEL_KEYS)
            IDLE_LEVEL: return {range, ".idle_ua"};
            ZERO_LEVEL: return {range, ".zero_ua"};
            ONE_LEVEL: return {range, ".one_ua"};
            BIAS_LEVEL: return {range, ".bias_ua"};
            TRIP_LOW: return {range, ".trip_low_ua"};
            TRIP_HIGH: return {range, ".trip_high_ua"};
            ASSIST_SINK: return {range, ".assist_sink_ua"};
            ASSIST_SINK_WIDTH: return {range, ".assist_sink_ns"};
            ASSIST_SOURCE: return {range, ".assist_source_ua"};
            default: return {range, ".assist_source_ns"};
        endcase
    end

    range = (index - LATENCY_BASE) / (4 * LATENCY_KEYS) == FAST ? "fast" : "slow";
    mode = (index - LATENCY_BASE) / (2 * LATENCY_KEYS) % 2 == ASSISTED ? "assist" : "plain";
    route = (index - LATENCY_BASE) / LATENCY_KEYS % 2 == 0 ? "5mm" : "1mm";
    kind = (index - LATENCY_BASE) % LATENCY_KEYS;
    case (kind)
        FIRST, FIRST + 1: return $sformatf("%s.%s.%s.first%0d_ns", range, mode, route, kind - FIRST);
        RELEASE, RELEASE + 1: return $sformatf("%s.%s.%s.release%0d_ns", range, mode, route, kind - RELEASE);
        default: return $sformatf("%s.%s.%s.%0d%0d_ns", range, mode, route, (kind - PAIR) / 2, (kind - PAIR) % 2);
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
        if (number < 0.0 && found >= LATENCY_BASE && !(number == NOT_DECODED && found < LINK_BASE))
            $fatal(1, "%m: %s:%0d: negative latency %s", path, line_number, text);
        if (number <= 0.0 && found % LEVEL_KEYS == BIAS_LEVEL && found < LATENCY_BASE)
            $fatal(1, "%m: %s:%0d: bias level %s must be positive", path, line_number, text);
        if (number < 0.0 && assist_key(found))
            $fatal(1, "%m: %s:%0d: negative assist pulse %s", path, line_number, text);
        parameter_value[found] = number;
    end
    $fclose(file);

    for (index = 0; index <= CORNER; index++)
        if (!seen[index])
            $fatal(1, "%m: %s: no %s", path, key_name(index));
    parameters_loaded = 1'b1;
endtask
