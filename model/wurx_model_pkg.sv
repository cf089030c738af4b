// wurx model helpers
`timescale 1ns/1ps

package wurx_model_pkg;

  localparam longint unsigned GOLDEN = 64'h9E3779B97F4A7C15;

  // SplitMix64 output function
  function automatic longint unsigned mix64(input longint unsigned z);
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  // uniform in (0, 1], from the top 53 bits
  function automatic real uniform(input longint unsigned z);
    return (real'(z >> 11) + 1.0) * 1.1102230246251565e-16;
  endfunction

  // first state of a stream, distinct for each seed and stream
  function automatic longint unsigned first_state(input longint unsigned seed, input longint unsigned stream);
    return mix64(seed * GOLDEN + stream * 64'hD1B54A32D192ED03 + 64'h632BE59BD9B4E019);
  endfunction

  function automatic bit is_space(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd13 || c == 8'd10;
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic string trim(input string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (last < first) return "";
    return text.substr(first, last);
  endfunction

  // a plain decimal number with an optional exponent, nothing else
  function automatic bit is_number(input string text);
    int i, digits, exponent_digits;
    i = 0;
    digits = 0;
    exponent_digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; exponent_digits++; end
      if (exponent_digits == 0) return 0;
    end
    return i == text.len();
  endfunction

endpackage
