// Activity hold model on synthetic decided bits

module activity_hold_bench;
  import model_parameters::*;

  activity_hold_model activity ();

  real ui_s;
  real step_s;

  // Play bits one UI apart from time zero, stepping the hold at step_s, and print when run_hold rose and fell
  task automatic play(string name, string bits, logic enable);
    real rise_s = -1.0;
    real fall_s = -1.0;
    longint held = 0;
    int next = 0;
    activity.configure();
    for (longint k = 0; k * step_s < bits.len() * ui_s + 4e-9; k++) begin
      real now_s = k * step_s;
      bit level;
      while (next * ui_s <= now_s) begin
        activity.observe(next * ui_s, next < bits.len() ? bits[next] == "1" : (bits.len() - next) % 2 == 0);
        next++;
      end
      level = activity.step(now_s, enable);
      held += level;
      if (level && rise_s < 0.0) rise_s = now_s;
      if (!level && rise_s >= 0.0 && fall_s < 0.0) fall_s = now_s;
    end
    $display("case %s rise_ps %.4f fall_ps %.4f held_steps %0d", name, rise_s * 1e12, fall_s * 1e12, held);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "bench: no +params=PATH");
    load(path);
    ui_s = positive("ui_s");
    step_s = positive("step_s");

    // data ending on a zero, then ones from bit 32 to 43, then data again from bit 44
    play("idle12", {"0101010101010101010101010101010", "0", "111111111111", "01010101010101010101"}, 1'b1);
    play("idle11", {"0101010101010101010101010101010", "0", "11111111111", "010101010101010101010"}, 1'b1);
    play("run7", {"0101010101010101010101010101010", "0", "1111111", "0000000", "1111111", "01010101"}, 1'b1);
    play("disabled", {"0101010101010101010101010101010", "0", "111111111111", "01010101010101010101"}, 1'b0);
    $display("done");
    $finish;
  end

endmodule
