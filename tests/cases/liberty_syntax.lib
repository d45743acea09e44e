/* Block comment with a brace { and a quote " inside */
library (syntax_case) {
  // line comment with ; and }
  comment : "a // inside a string is text";
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  table : "L L : - : L ,\
           H - : - : N";
  group_a (first, "second") {
    number : -1.5e-3;
    values ( \
      "1, 2", \
      "3, 4" \
    );
    empty () {
    }
  }
  group_a (third) {
  }
}
