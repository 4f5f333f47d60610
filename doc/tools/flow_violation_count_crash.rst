Violation counts from OpenSTA's internal procedures
===================================================

The timing script first counted slew, capacitance and fanout violations with
``sta::max_slew_violation_count`` and its two siblings, as the flow's own metrics do. In OpenROAD 26Q2
that run ended in a segmentation fault inside ``sta::CheckFanouts::check`` and wrote no report. The
script now prints ``report_check_types -max_slew -max_capacitance -max_fanout -violators`` between
two marker lines and counts the lines that end in "(VIOLATED)".
