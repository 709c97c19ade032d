/* =============================================================================
   open_comment.lib                 comment without its closing mark
   ============================================================================= */

library (open_comment) {
  time_unit : "1ns";
  /* the comment runs to the end of the file
  cell (th22_x1) {
    area : 14.5152;
  }
}
