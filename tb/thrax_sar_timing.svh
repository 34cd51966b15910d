// the sar's schedule as its benches expect it, from the release of rst_n
localparam real ClockPeriod = 100.0;
localparam int Bits = 6;
localparam int SyncStages = 2;
localparam int SettleCycles = 24;
localparam int SearchEdge = SyncStages + SettleCycles;
localparam int DoneEdge = SearchEdge + Bits;
