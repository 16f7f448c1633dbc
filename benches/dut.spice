* the DUT line stands in board.spice for now
