// Plays a request stream into mobdram_seq, holding each request until ack.
`timescale 1ns / 1ps

module mobdram_host #(
    parameter        STREAM = "stream.hex",   // untyped: Icarus 13 cannot pass a string-typed parameter on
    parameter int    DEPTH  = 4096
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ack,
    input  logic       row_ready,
    output logic       sleep,
    output logic       req,
    output logic       write,
    output logic [4:0] addr,
    output logic [7:0] wdata,
    output logic       done
);
    // one word a line: op in [31:28], addr in [20:16] and data in [7:0], or a cycle count in [23:0]
    localparam logic [3:0] OP_END = 4'd0, OP_WRITE = 4'd1, OP_READ = 4'd2, OP_IDLE = 4'd3, OP_SLEEP = 4'd4;

    logic [31:0] stream [0:DEPTH-1];

    // one word a line; blank lines and lines that start with // are skipped
    initial begin
        int fd, n;
        logic [8*256-1:0] line;
        logic [31:0] w;
        for (int i = 0; i < DEPTH; i++) stream[i] = 32'h0;
        fd = $fopen(STREAM, "r");
        if (fd == 0) begin
            $display("mobdram_host: ERROR: cannot open the stream %0s", STREAM);
        end else begin
            n = 0;
            while ($fgets(line, fd) != 0) begin
                if ($sscanf(line, "%h", w) == 1) begin
                    if (n < DEPTH) stream[n] = w;
                    n++;
                end
            end
            $fclose(fd);
            if (n > DEPTH) $display("mobdram_host: ERROR: %0d ops in %0s, more than %0d", n, STREAM, DEPTH);
            else $display("mobdram_host: %0d ops from %0s", n, STREAM);
        end
    end

    typedef enum logic [2:0] {FETCH, REQUEST, IDLE, SLEEP, STOP} state_t;
    state_t      state;
    logic [31:0] word;
    logic [3:0]  op;
    logic [23:0] count;
    logic        running;                  // an access was taken and has not finished
    int          pc;

    assign word = stream[pc];
    assign op   = word[31:28];

    // a bench module, not synthesised: always, so that it may print
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state   <= FETCH;
            pc      <= 0;
            count   <= '0;
            running <= 1'b0;
            sleep   <= 1'b0;
            req     <= 1'b0;
            write   <= 1'b0;
            addr    <= '0;
            wdata   <= '0;
            done    <= 1'b0;
        end else begin
            if (ack) running <= 1'b1;
            else if (row_ready) running <= 1'b0;
            case (state)
                FETCH:
                    if (pc >= DEPTH || op == OP_END || (^word) === 1'bx) begin
                        if (!running && !ack) begin
                            state <= STOP;
                            done  <= 1'b1;
                        end
                    end else if (op == OP_WRITE || op == OP_READ) begin
                        req   <= 1'b1;
                        write <= op == OP_WRITE;
                        addr  <= word[20:16];
                        wdata <= op == OP_WRITE ? word[7:0] : 8'h00;
                        state <= REQUEST;
                    end else if (op == OP_IDLE || op == OP_SLEEP) begin
                        if (!running && !ack) begin
                            count <= word[23:0];
                            sleep <= op == OP_SLEEP && word[23:0] != 0;
                            if (op == OP_SLEEP) state <= SLEEP;
                            else                state <= IDLE;
                        end
                    end else begin
                        $display("mobdram_host: ERROR: op %0d at line %0d of %s", op, pc, STREAM);
                        state <= STOP;
                        done  <= 1'b1;
                    end
                REQUEST:
                    if (ack) begin
                        req   <= 1'b0;
                        pc    <= pc + 1;
                        state <= FETCH;
                    end
                IDLE, SLEEP:
                    if (count <= 24'd1) begin
                        sleep <= 1'b0;
                        pc    <= pc + 1;
                        state <= FETCH;
                    end else begin
                        count <= count - 1'b1;
                    end
                default: ;
            endcase
        end
endmodule
