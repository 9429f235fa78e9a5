// Text helpers of the model

package model_text;

  localparam real PI = 3.14159265358979323846;

  typedef string words_t[$];

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\r" || character == "\n";
  endfunction

  // Check a decimal number with an optional exponent, and nothing else
  function automatic bit is_number(string text);
    int position = 0;
    int digits = 0;
    int exponent_digits = 0;
    if (text.len() == 0) return 0;
    if (text[0] == "+" || text[0] == "-") position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic bit is_finite(real value);
    return value == value && value - value == 0.0;
  endfunction

  // Convert a checked number, or flag it as garbled
  function automatic bit to_real(string text, output real value);
    value = 0.0;
    if (!is_number(text)) return 0;
    value = text.atoreal();
    return is_finite(value);
  endfunction

  // Split a line at white space
  function automatic words_t split(string line);
    words_t words;
    int first = -1;
    for (int position = 0; position <= line.len(); position++) begin
      if (position == line.len() || is_space(line[position])) begin
        if (first >= 0) words.push_back(line.substr(first, position - 1));
        first = -1;
      end else if (first < 0) begin
        first = position;
      end
    end
    return words;
  endfunction

  function automatic string trim(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (last < first) return "";
    return text.substr(first, last);
  endfunction

endpackage
