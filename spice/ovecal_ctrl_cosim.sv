// ovecal_ctrl in vectors for ngspice d_cosim

module ovecal_ctrl_cosim #(
  parameter int REPEATS = 1
) (
  input  logic [3:0]  in,
  output logic [31:0] control,
  output logic [31:0] status
);

  logic sample, seq, clk_cmp, dd_en, done, cal_busy, cal_fault;
  logic [11:0] b, raw;
  logic [4:0] dd;
  logic [9:0] code;
  logic [11:0] cal_nominal;

  // d_cosim gives the first node of each SPICE list to the vector's top bit. The library that
  // vlnggen builds drops the bits of a vector above 32, so the outputs are split in two.
  ovecal_ctrl #(.REPEATS(REPEATS)) controller (
    .clk(in[3]), .rst_n(in[2]), .start(in[1]), .cmp(in[0]),
    .sample, .seq, .clk_cmp, .b, .dd, .dd_en, .raw, .code, .done, .cal_busy, .cal_fault, .cal_nominal
  );

  // list order: sample seq clk_cmp b0..b11 dd0..dd4 dd_en done cal_busy cal_fault cal_nominal0..cal_nominal7
  assign control = {sample, seq, clk_cmp,
                    b[0], b[1], b[2], b[3], b[4], b[5], b[6], b[7], b[8], b[9], b[10], b[11],
                    dd[0], dd[1], dd[2], dd[3], dd[4], dd_en, done, cal_busy, cal_fault,
                    cal_nominal[0], cal_nominal[1], cal_nominal[2], cal_nominal[3],
                    cal_nominal[4], cal_nominal[5], cal_nominal[6], cal_nominal[7]};

  // list order: raw0..raw11 code0..code9 cal_nominal8..cal_nominal11, then spares
  assign status = {raw[0], raw[1], raw[2], raw[3], raw[4], raw[5], raw[6], raw[7], raw[8], raw[9], raw[10], raw[11],
                   code[0], code[1], code[2], code[3], code[4], code[5], code[6], code[7], code[8], code[9],
                   cal_nominal[8], cal_nominal[9], cal_nominal[10], cal_nominal[11], 6'b0};

endmodule
