// ============================================================================
// rx_fifo.sv   RCLK to WCLK word FIFO with vote counts
// ============================================================================
`timescale 1ps/1fs

module rx_fifo (
    input  logic        rclk,
    input  logic        rst_r_n,
    input  logic [7:0]  beat_data,
    input  logic [7:0]  beat_edge,
    input  logic        beat_prev,
    input  logic [3:0]  beat_tag,

    input  logic        wclk,
    input  logic        rst_w_n,
    input  logic        flush,
    output logic        word_valid,
    output logic [31:0] word_data,
    output logic [3:0]  word_tag,
    output logic [5:0]  word_early,
    output logic [5:0]  word_late
);

    // ------------------------------------------------------------------------
    // Storage, written one beat at a time
    // ------------------------------------------------------------------------
    logic [31:0] mem_data [4];
    logic [31:0] mem_edge [4];
    logic        mem_prev [4];
    logic [3:0]  mem_tag  [4];

    logic [15:0] write_select;
    logic [2:0]  write_pointer;
    logic [2:0]  write_gray;
    logic        word_complete;

    // write_select is a one-hot ring over entry and beat, so every storage
    // flop sees a registered enable rather than a decoded pointer.
    assign word_complete = write_select[3] | write_select[7] | write_select[11] | write_select[15];

    // The writer has no full flag. The reader takes one word every WCLK, so a
    // word leaves the store at most three word clocks after it is written and
    // a fourth entry is never overwritten while unread.
    always_ff @(posedge rclk or negedge rst_r_n) begin
        if (!rst_r_n) begin
            for (int entry = 0; entry < 4; entry++) begin
                mem_data[entry] <= 32'd0;
                mem_edge[entry] <= 32'd0;
                mem_prev[entry] <= 1'b0;
                mem_tag[entry]  <= 4'd0;
            end
            write_select  <= 16'd1;
            write_pointer <= 3'd0;
            write_gray    <= 3'd0;
        end else begin
            for (int entry = 0; entry < 4; entry++) begin
                for (int beat = 0; beat < 4; beat++) begin
                    if (write_select[4*entry + beat]) begin
                        mem_data[entry][8*beat +: 8] <= beat_data;
                        mem_edge[entry][8*beat +: 8] <= beat_edge;
                    end
                end
                if (write_select[4*entry]) begin
                    mem_prev[entry] <= beat_prev;
                    mem_tag[entry]  <= beat_tag;
                end
            end
            write_select <= {write_select[14:0], write_select[15]};
            if (word_complete) begin
                write_pointer <= write_pointer + 3'd1;
                write_gray    <= (write_pointer + 3'd1) ^ ((write_pointer + 3'd1) >> 1);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Pointer synchroniser
    // ------------------------------------------------------------------------
    logic [2:0] write_meta;
    logic [2:0] write_sync;
    logic [2:0] write_sync_bin;
    logic [2:0] read_pointer;
    logic [2:0] read_gray;
    logic [2:0] read_following;
    logic [2:0] read_next;
    logic       advance;
    logic       flushed;

    always_ff @(posedge wclk or negedge rst_w_n) begin
        if (!rst_w_n) begin
            write_meta <= 3'd0;
            write_sync <= 3'd0;
        end else begin
            write_meta <= write_gray;
            write_sync <= write_meta;
        end
    end

    assign write_sync_bin = {write_sync[2],
                             write_sync[2] ^ write_sync[1],
                             write_sync[2] ^ write_sync[1] ^ write_sync[0]};
    assign advance        = (write_sync != read_gray);
    assign word_valid     = advance && !flushed;
    assign read_next      = advance ? read_following : read_pointer;

    // ------------------------------------------------------------------------
    // Early and late votes of the next entry
    // ------------------------------------------------------------------------
    logic [31:0] next_data;
    logic [31:0] next_edge;
    logic [31:0] before_bits;
    logic [31:0] transitions;
    logic [31:0] early_bits;
    logic [31:0] late_bits;

    // Both candidate entries are selected by registered pointers, and only
    // the last 2:1 choice waits for advance.
    logic       next_prev;
    logic [3:0] next_tag;

    assign next_data = advance ? mem_data[read_following[1:0]] : mem_data[read_pointer[1:0]];
    assign next_edge = advance ? mem_edge[read_following[1:0]] : mem_edge[read_pointer[1:0]];
    assign next_prev = advance ? mem_prev[read_following[1:0]] : mem_prev[read_pointer[1:0]];
    assign next_tag  = advance ? mem_tag[read_following[1:0]]  : mem_tag[read_pointer[1:0]];

    assign before_bits = {next_data[30:0], next_prev};
    assign transitions = before_bits ^ next_data;
    assign early_bits  = transitions & ~(next_edge ^ before_bits);
    assign late_bits   = transitions & (next_edge ^ before_bits);

    function automatic logic [4:0] count_ones(input logic [15:0] bits);
        logic [1:0] pair [8];
        logic [2:0] quad [4];
        logic [3:0] octet [2];
        for (int index = 0; index < 8; index++)
            pair[index] = {1'b0, bits[2*index]} + {1'b0, bits[2*index + 1]};
        for (int index = 0; index < 4; index++)
            quad[index] = {1'b0, pair[2*index]} + {1'b0, pair[2*index + 1]};
        for (int index = 0; index < 2; index++)
            octet[index] = {1'b0, quad[2*index]} + {1'b0, quad[2*index + 1]};
        return {1'b0, octet[0]} + {1'b0, octet[1]};
    endfunction

    // ------------------------------------------------------------------------
    // Word register
    // ------------------------------------------------------------------------
    // The entry at read_next is captured on the same edge that makes its
    // pointer visible in write_sync. That is safe because write_meta saw the
    // pointer one WCLK earlier, so the entry has been stable for a full word.
    // A flush moves the read pointer to the write pointer and holds the word
    // invalid for one WCLK. An entry that arrives in that WCLK is dropped,
    // so the reader restarts one entry behind the writer.
    // Votes are registered as two counts of sixteen bits and summed after the
    // register, which splits the count between two WCLK paths.
    logic [4:0] early_part [2];
    logic [4:0] late_part  [2];

    always_ff @(posedge wclk or negedge rst_w_n) begin
        if (!rst_w_n) begin
            read_pointer   <= 3'd0;
            read_gray      <= 3'd0;
            read_following <= 3'd1;
            flushed        <= 1'b0;
            word_data      <= 32'd0;
            word_tag       <= 4'd0;
            for (int part = 0; part < 2; part++) begin
                early_part[part] <= 5'd0;
                late_part[part]  <= 5'd0;
            end
        end else begin
            flushed <= flush;
            if (flush) begin
                read_pointer   <= write_sync_bin;
                read_gray      <= write_sync;
                read_following <= write_sync_bin + 3'd1;
            end else begin
                read_pointer   <= read_next;
                read_gray      <= read_next ^ (read_next >> 1);
                read_following <= read_next + 3'd1;
            end
            word_data <= next_data;
            word_tag  <= next_tag;
            for (int part = 0; part < 2; part++) begin
                early_part[part] <= count_ones(early_bits[16*part +: 16]);
                late_part[part]  <= count_ones(late_bits[16*part +: 16]);
            end
        end
    end

    assign word_early = {1'b0, early_part[0]} + {1'b0, early_part[1]};
    assign word_late  = {1'b0, late_part[0]} + {1'b0, late_part[1]};

endmodule
