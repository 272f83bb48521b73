import re

SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
# the kit's first, second and last constraint slews
CONSTRAINT_SLEWS = [0.0186, 0.51636, 2.5074]

HEADER = """\
library ({name}) {{
  comment : "{comment}";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_transition : {max_slew};
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : {temp};
  nom_voltage : {vdd};
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions ({name}) {{
    process : 1;
    temperature : {temp};
    voltage : {vdd};
  }}
  default_operating_conditions : {name};
  lu_table_template (delay_7x7) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
  power_lut_template (energy_7x7) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
"""

SEQUENTIAL_TEMPLATES = """\
  lu_table_template (constraint_3x3) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("{slews}");
    index_2 ("{slews}");
  }}
  lu_table_template (width_3) {{
    variable_1 : constrained_pin_transition;
    index_1 ("{slews}");
  }}
  power_lut_template (passive_energy_7) {{
    variable_1 : input_transition_time;
    index_1 ("{passive}");
  }}
"""


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def row(values):
    return ", ".join(number(value) for value in values)


def table(kind, template, values, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{"]
    rows = [f'{pad}  "{row(line)}"' for line in values]
    lines.append(f"{pad}  values ( \\")
    lines.append(", \\\n".join(rows) + " \\")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return "\n".join(lines)


def header(name, vdd, temp, comment, sequential=False):
    text = HEADER.format(name=name, comment=comment, vdd=number(vdd), temp=number(temp),
                         max_slew=number(SLEWS[-1]), slews=row(SLEWS), loads=row(LOADS))
    if sequential:
        text += SEQUENTIAL_TEMPLATES.format(slews=row(CONSTRAINT_SLEWS), passive=row(SLEWS))
    return text


def cell(name, area, footprint, leakage, inputs, outputs, statetable=None, ff=None, pins=None):
    """Liberty text of one cell.

    leakage: [(when, pW)]; inputs: {pin: (rise_pf, fall_pf)};
    outputs: {pin: {"function", "max_capacitance", "arcs": [arc]}} where an arc holds
    related, sense, when, and 7x7 tables cell_rise, rise_transition, cell_fall,
    fall_transition, rise_power, fall_power. With statetable ({"inputs", "node",
    "table": [rows]}), the output functions are state functions of its node.

    A sequential cell gives ff ({"clocked_on", "next_state", "clear"}) for an
    ff (IQ,IQN) group, an arc's type (rising_edge, clear) and only the tables
    that it has. pins: {pin: {"clock", "timing", "power"}} adds to inputs;
    a timing group holds related, type, and rise_constraint or
    fall_constraint, 3x3 by constrained and related slew or three values for
    min_pulse_width; a power group holds when and seven values of
    rise_power and fall_power, one per slew."""
    text = [f"  cell ({name}) {{", f"    area : {number(area)};", f'    cell_footprint : "{footprint}";']
    text.append(f"    cell_leakage_power : {number(sum(value for _, value in leakage) / len(leakage))};")
    for when, value in leakage:
        text += ["    leakage_power () {", f"      value : {number(value)};", f'      when : "{when}";', "    }"]
    if ff:
        text.append("    ff (IQ,IQN) {")
        text += [f'      {key} : "{ff[key]}";' for key in ("clear", "clocked_on", "next_state") if ff.get(key)]
        text.append("    }")
    if statetable:
        node, rows = statetable["node"], statetable["table"]
        text.append(f'    statetable ("{statetable["inputs"]}", "{node}") {{')
        text.append('      table : "' + ",\\\n               ".join(rows) + '";')
        text += ["    }", f"    pin ({node}) {{", '      direction : "internal";', f'      internal_node : "{node}";', "    }"]
    kind = "state_function" if statetable else "function"
    for pin, spec in outputs.items():
        text += [f"    pin ({pin}) {{", '      direction : "output";', f'      {kind} : "{spec["function"]}";',
                 f"      max_capacitance : {number(spec['max_capacitance'])};"]
        for arc in spec["arcs"]:
            text += ["      timing () {", f'        related_pin : "{arc["related"]}";',
                     f"        timing_sense : {arc['sense']};",
                     f"        timing_type : {arc.get('type', 'combinational')};"]
            if arc.get("when"):
                text += [f'        when : "{arc["when"]}";', f'        sdf_cond : "{arc["sdf_cond"]}";']
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if kind in arc:
                    text.append(table(kind, "delay_7x7", arc[kind], 8))
            text.append("      }")
        for arc in spec["arcs"]:
            text += ["      internal_power () {", f'        related_pin : "{arc["related"]}";']
            if arc.get("when"):
                text.append(f'        when : "{arc["when"]}";')
            for kind in ("rise_power", "fall_power"):
                if kind in arc:
                    text.append(table(kind, "energy_7x7", arc[kind], 8))
            text.append("      }")
        text.append("    }")
    for pin, (rise, fall) in inputs.items():
        extra = (pins or {}).get(pin, {})
        text += [f"    pin ({pin}) {{", '      direction : "input";']
        if extra.get("clock"):
            text.append("      clock : true;")
        text += [f"      max_transition : {number(SLEWS[-1])};",
                 f"      capacitance : {number((rise + fall) / 2)};", f"      rise_capacitance : {number(rise)};",
                 f"      fall_capacitance : {number(fall)};"]
        for group in extra.get("timing", []):
            text += ["      timing () {", f'        related_pin : "{group["related"]}";',
                     f"        timing_type : {group['type']};"]
            for kind in ("rise_constraint", "fall_constraint"):
                if kind in group:
                    values = group[kind]
                    flat = not isinstance(values[0], (list, tuple))
                    text.append(table(kind, "width_3" if flat else "constraint_3x3", [values] if flat else values, 8))
            text.append("      }")
        for group in extra.get("power", []):
            text.append("      internal_power () {")
            if group.get("when"):
                text.append(f'        when : "{group["when"]}";')
            for kind in ("rise_power", "fall_power"):
                text.append(table(kind, "passive_energy_7", [group[kind]], 8))
            text.append("      }")
        text.append("    }")
    text.append("  }")
    return "\n".join(text)


def footer():
    return "}\n"


def read_tables(text, cell_name):
    """{(related, when): {kind: 7x7}} of one cell in Liberty written by this module."""
    arcs = {}
    for timing in re.finditer(r"timing \(\) \{(.*?)\n      \}", cell_body(text, cell_name), re.DOTALL):
        group = timing.group(1)
        related = re.search(r'related_pin : "([^"]+)"', group).group(1)
        when = re.search(r'when : "([^"]+)"', group)
        tables = {}
        for kind, values in re.findall(r"(\w+) \(delay_7x7\) \{\s*values \((.*?)\);", group, re.DOTALL):
            rows = re.findall(r'"([^"]*)"', values)
            tables[kind] = [[float(value) for value in line.split(",")] for line in rows]
        # a flip-flop's constraints have no delay tables
        if tables:
            arcs[(related, when.group(1) if when else None)] = tables
    return arcs


def cell_body(text, cell_name):
    start = re.search(rf"^  cell \({re.escape(cell_name)}\) \{{", text, re.MULTILINE)
    if not start:
        raise ValueError(f"no cell {cell_name}")
    end = text.find("\n  }\n", start.end())
    return text[start.end():end if end >= 0 else len(text)]


def read_groups(text, cell_name):
    """Timing and internal power groups of one cell in Liberty written by this
    module, as {pin: {"timing": [group], "power": [group]}}. A group holds
    related, type and when as written, and each of its tables as rows."""
    pins = {}
    body = cell_body(text, cell_name)
    for pin in re.finditer(r"^    pin \((\w+)\) \{\n(.*?)^    \}$", body, re.MULTILINE | re.DOTALL):
        found = pins[pin.group(1)] = {"timing": [], "power": []}
        for kind, group in re.findall(r"^      (timing|internal_power) \(\) \{\n(.*?)^      \}$", pin.group(2),
                                      re.MULTILINE | re.DOTALL):
            entry = {}
            for key, pattern in (("related", r'related_pin : "([^"]+)"'), ("type", r"timing_type : (\w+);"),
                                 ("when", r'when : "([^"]+)"')):
                match = re.search(pattern, group)
                entry[key] = match.group(1) if match else None
            for table_kind, values in re.findall(r"(\w+) \(\w+\) \{\s*values \((.*?)\);", group, re.DOTALL):
                rows = re.findall(r'"([^"]*)"', values)
                entry[table_kind] = [[float(value) for value in line.split(",")] for line in rows]
            found["timing" if kind == "timing" else "power"].append(entry)
    return pins


def read_ff(text, cell_name):
    found = re.search(r"^    ff \(IQ,IQN\) \{\n(.*?)^    \}$", cell_body(text, cell_name), re.MULTILINE | re.DOTALL)
    if not found:
        raise ValueError(f"{cell_name} has no ff group")
    return dict(re.findall(r'(\w+) : "([^"]*)";', found.group(1)))
