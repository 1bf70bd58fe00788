// chain: five inverters in a row, for the tests of the Liberty for synthesis

// keep each stage a module through synth, which would fold the chain into one inverter
(* keep_hierarchy *)
module stage (input a, output y);
  assign y = ~a;
endmodule

module chain (input a, output y);
  wire [3:0] n;
  stage s0 (.a(a), .y(n[0]));
  stage s1 (.a(n[0]), .y(n[1]));
  stage s2 (.a(n[1]), .y(n[2]));
  stage s3 (.a(n[2]), .y(n[3]));
  stage s4 (.a(n[3]), .y(y));
endmodule
