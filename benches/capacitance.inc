* ----------------------------------------------------------------------
* capacitance.inc  port capacitances and matched-pair differences
* ----------------------------------------------------------------------
* Reads
*   cap_pairs      list of pairs, pair X being ports Xp and Xn
*   cap_frequency  frequency of the single ac point
* Each port is driven by a voltage source named v and the port's name,
* with ac 0 until its turn. The capacitance is Im(I)/(2*pi*f) of the
* port's own source while every other port is held. Prints cap_PORT_ff,
* sym_PAIR_ff for each pair and sym_max_ff, the largest difference.

.control

if $?cap_pairs = 0
  echo "Error: cap_pairs is not set"
  quit 1
end
if $?cap_frequency = 0
  echo "Error: cap_frequency is not set"
  quit 1
end

set sym_max = -1
foreach pair $cap_pairs
  foreach side p n
    set port = $pair$side

    * A failed analysis leaves the previous plot current, so each run
    * must have made a plot of its own.
    alter @v{$port}[acmag] = 1
    set plot_before = $curplot
    ac lin 1 $cap_frequency $cap_frequency
    strcmp plot_same $curplot $plot_before
    if $plot_same = 0
      echo "Error: the ac run of port $port did not run"
      quit 1
    end

    let cap_value = -1e99
    let cap_value = -imag(i(v{$port}))/(2*pi*real(frequency))*1e15
    if cap_value le 0
      echo "Error: port $port shows no capacitance, or its source is missing"
      quit 1
    end
    alter @v{$port}[acmag] = 0

    set name = cap_{$port}_ff
    echo "$name = $&cap_value"
    set cap_$side = "$&cap_value"
  end

  let sym_value = abs($cap_p - $cap_n)
  set name = sym_{$pair}_ff
  echo "$name = $&sym_value"
  if sym_value > $sym_max
    set sym_max = "$&sym_value"
  end
end

if $sym_max < 0
  echo "Error: cap_pairs holds no pair"
  quit 1
end
echo "sym_max_ff = $sym_max"
.endc
