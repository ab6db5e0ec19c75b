// SAR logic bench around the model

`timescale 1s / 1fs

module logic_bench;

    localparam int DECISIONS = 11;

    agasar_model model ();

    // Code weights, written out apart from the logic and the model
    function automatic int weight(input int decision);
        case (decision)
            1: return 384;
            2: return 256;
            3: return 160;
            4: return 96;
            5: return 64;
            6: return 32;
            7: return 16;
            8: return 8;
            9: return 4;
            10: return 2;
            default: return 1;
        endcase
    endfunction

    // Compare every code with the ideal code of its own sampled input
    // A conversion with a decision still open at its capture edge may be 1 LSB off. The
    // code must also be the sum of the decisions that the latch showed at the capture edges.
    final begin : check
        int failures, checked, late_conversions, off_by_one, worst_late, error, allowed, sum;
        logic [1:DECISIONS] decisions;
        failures = 0;
        checked = 0;
        late_conversions = 0;
        off_by_one = 0;
        worst_late = 0;
        for (int index = 0; index < model.recorded; index++) begin
            error = model.record_code[index] - model.record_ideal[index];
            error = error < 0 ? -error : error;
            allowed = model.record_late[index] > 0 ? 1 : 0;
            decisions = model.record_decisions[index];
            sum = 0;
            for (int decision = 1; decision <= DECISIONS; decision++)
                if (decisions[decision])
                    sum = sum + weight(decision);
            if (error > allowed || sum != model.record_code[index]) begin
                failures++;
                $display("conversion %0d: input %.6f V, code %0d, ideal %0d, decisions %b sum to %0d, %0d late",
                         index, model.record_input[index], model.record_code[index], model.record_ideal[index],
                         decisions, sum, model.record_late[index]);
            end
            if (allowed) begin
                late_conversions++;
                if (error == 1)
                    off_by_one++;
                if (error > worst_late)
                    worst_late = error;
            end
            checked++;
        end
        if (model.recorded < model.samples) begin
            $display("%0d of %0d conversions were never reported", model.samples - model.recorded, model.samples);
            failures = failures + model.samples - model.recorded;
        end
        if (off_by_one == 0) begin
            $display("no late decision moved a code, so the late path is not exercised");
            failures++;
        end
        $display("late_conversions = %0d", late_conversions);
        $display("late_off_by_one = %0d", off_by_one);
        $display("late_max_error_lsb = %0d", worst_late);
        $display("failures = %0d", failures);
        $display("conversions_checked = %0d", checked);
    end

endmodule
