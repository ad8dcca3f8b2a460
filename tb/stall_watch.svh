// island side of the block runs, included inside the islands module after FINISHED, the
// index of the output that ends the analog run

// A hung bit also ends the run, once no island input has moved for T_LIMIT. The check wakes
// only every T_LIMIT, because each island event is a time point of the analog run.
localparam real T_LIMIT = 100.0;
realtime moved = 0.0;

always @(in)
    moved = $realtime;

initial forever begin
    #(T_LIMIT);
    if ($realtime - moved >= T_LIMIT)
        out[FINISHED] = 1'b1;
end
