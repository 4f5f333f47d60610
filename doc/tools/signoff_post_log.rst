Figures printed by a post script
================================

The datasheet's first run stopped with "prints 0 codes, not 8" on the typical conversion run. The
deck's run.log holds only what ngspice printed (gain_code, trim_gain, supply_ma). The figures that a
bench's ``post`` script prints, the eight codes and max_error_lsb of the conversion bench and the
settling figures, are written to post.log in the same run folder, beside post.log.cmd. The
datasheet reads the deck's figures from run.log and the post's from post.log.
