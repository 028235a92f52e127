#include "characterise/decks.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "spice/measure.h"
#include "spice/template.h"

namespace pecan {

namespace {

// ngspice folds node and source names to lower case
std::string lower(std::string text) {
  for (char &c : text)
    c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string num(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.9g", value);
  return buffer;
}

std::string source_name(const std::string &pin) { return "vpin_" + lower(pin); }

// Assumed output resistance for the first point of a sweep, which has no
// neighbour to take its stop time from.
constexpr double first_point_ohms = 10e3;
constexpr double step_fraction = 20;
constexpr double step_floor = 0.05e-12;

std::string pulse(const std::string &pin, double from, double to, double ramp) {
  return "alter @" + source_name(pin) + "[pulse] = [ " + num(from) + " " + num(to) + " " + num(input_delay) +
         " " + num(ramp) + " " + num(ramp) + " 1 2 ]\n";
}

std::string constant(const std::string &pin, double level) {
  return "alter @" + source_name(pin) + "[pulse] = [ " + num(level) + " " + num(level) + " 0 1e-12 1e-12 1 2 ]\n";
}

double output_threshold(const KitHeader &h, bool rise) { return rise ? h.output_threshold_rise : h.output_threshold_fall; }
double input_threshold(const KitHeader &h, bool rise) { return rise ? h.input_threshold_rise : h.input_threshold_fall; }

}  // namespace

double full_ramp(const KitHeader &header, double slew, bool input_rise) {
  double lower_fraction = input_rise ? header.slew_lower_rise : header.slew_lower_fall;
  double upper_fraction = input_rise ? header.slew_upper_rise : header.slew_upper_fall;
  if (!(upper_fraction > lower_fraction))
    throw std::runtime_error("slew thresholds of " + header.path + " do not leave a window");
  return slew * header.slew_derate / (upper_fraction - lower_fraction);
}

std::vector<ArcSweep> arc_sweeps(const std::string &cell, const std::vector<ArcSpec> &arcs,
                                 const std::vector<std::string> &inputs) {
  std::vector<ArcSweep> sweeps;
  for (const ArcSpec &arc : arcs) {
    std::string where = cell + ": arc " + arc.related_pin + "->" + arc.output;
    if (std::find(inputs.begin(), inputs.end(), arc.related_pin) == inputs.end())
      throw std::runtime_error(where + ": " + arc.related_pin + " is not an input of the cell");
    if (arc.states.empty())
      throw std::runtime_error(where + ": the side-state list is empty");
    for (std::size_t k = 0; k < arc.states.size(); ++k) {
      const SideState &state = arc.states[k];
      std::string state_where = where + " side state " + std::to_string(k + 1);
      if (state.sense != "positive_unate" && state.sense != "negative_unate")
        throw std::runtime_error(state_where + ": sense '" + state.sense + "' is not positive_unate or negative_unate");
      for (const auto &[pin, level] : state.levels) {
        if (pin == arc.related_pin || std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
          throw std::runtime_error(state_where + ": " + pin + " is not a side input");
        if (level != 0 && level != 1)
          throw std::runtime_error(state_where + ": level " + std::to_string(level) + " of " + pin +
                                   " is not 0 or 1");
      }
      for (const std::string &pin : inputs)
        if (pin != arc.related_pin && !state.levels.count(pin))
          throw std::runtime_error(state_where + ": no level for side input " + pin);
      for (std::size_t j = 0; j < k; ++j)
        if (arc.states[j].levels == state.levels)
          throw std::runtime_error(state_where + ": the same levels as side state " + std::to_string(j + 1));
      sweeps.push_back({arc.related_pin, state.levels, state.sense});
    }
  }
  return sweeps;
}

bool input_rises(const ArcSweep &arc, bool output_rise) {
  if (arc.sense == "positive_unate")
    return output_rise;
  if (arc.sense == "negative_unate")
    return !output_rise;
  throw std::runtime_error("arc " + arc.related_pin + " has sense '" + arc.sense + "', not a state's sense");
}

std::vector<Point> sweep_points(const CellSetup &setup) {
  std::vector<Point> points;
  for (std::size_t a = 0; a < setup.arcs.size(); ++a)
    for (int rise = 1; rise >= 0; --rise)
      for (std::size_t s = 0; s < setup.grid.slews.size(); ++s)
        for (std::size_t l = 0; l < setup.grid.loads.size(); ++l) {
          Point point;
          point.arc = a;
          point.output_rise = rise;
          point.slew_index = s;
          point.load_index = l;
          point.id = "a" + std::to_string(a) + (rise ? "r" : "f") + "s" + std::to_string(s) + "l" + std::to_string(l);
          points.push_back(point);
        }
  return points;
}

RunLimits run_limits(const CellSetup &setup, std::size_t arc, bool output_rise, double slew, double settle,
                     double output_slew) {
  if (!(settle > 0) || !(output_slew > 0))
    throw std::runtime_error(setup.cell + ": no settling time or output slew to run a point on its own from");
  double ramp = full_ramp(setup.header, slew, input_rises(setup.arcs.at(arc), output_rise));
  RunLimits limits;
  limits.tstop = input_delay + ramp + 2 * settle;
  limits.tmax = std::max(step_floor, std::min(ramp, output_slew) / step_fraction);
  return limits;
}

std::vector<CapRun> cap_runs(const CellSetup &setup) {
  if (!setup.measure_capacitance)
    return {};
  const std::vector<double> &loads = setup.grid.base_loads;
  if (setup.grid.base_slews.empty() || loads.empty())
    throw std::runtime_error(setup.cell + ": no template axes for the capacitance runs");
  std::vector<CapRun> runs;
  for (const ArcSweep &arc : setup.arcs)
    for (int rise = 1; rise >= 0; --rise)
      for (double slew : setup.grid.base_slews)
        for (double load : {loads.front(), loads[loads.size() / 2]}) {
          CapRun run;
          run.pin = arc.related_pin;
          run.side = arc.side;
          run.input_rise = rise;
          run.slew = slew;
          run.load = load;
          run.id = "c" + std::to_string(runs.size());
          runs.push_back(run);
        }
  return runs;
}

double threshold_swing(const CellSetup &setup, bool input_rise) {
  double threshold = input_threshold(setup.header, input_rise);
  return (input_rise ? threshold : 1 - threshold) * setup.corner.vdd;
}

std::string deck_number(double value) { return num(value); }
std::string deck_name(const std::string &name) { return lower(name); }

std::string describe(const CellSetup &setup, std::size_t arc_index, bool output_rise, double slew, double load) {
  const ArcSweep &arc = setup.arcs.at(arc_index);
  std::ostringstream text;
  text << setup.cell << " arc " << arc.related_pin << "->" << setup.output;
  for (const auto &[pin, level] : arc.side)
    text << " " << pin << "=" << level;
  text << " output " << (output_rise ? "rise" : "fall") << ", transition " << slew * 1e9 << " ns, load "
       << load * 1e12 << " pF";
  return text.str();
}

std::string describe(const CellSetup &setup, const Point &point) {
  return describe(setup, point.arc, point.output_rise, setup.grid.slews.at(point.slew_index),
                  setup.grid.loads.at(point.load_index));
}

std::string point_lines(const CellSetup &setup, const std::vector<Point> &points) {
  const KitHeader &h = setup.header;
  const double vdd = setup.corner.vdd;
  std::ostringstream out;
  std::string chain;
  for (const Point &point : points) {
    const ArcSweep &arc = setup.arcs.at(point.arc);
    bool in_rise = input_rises(arc, point.output_rise);
    double slew = setup.grid.slews.at(point.slew_index);
    double load = setup.grid.loads.at(point.load_index);
    double ramp = full_ramp(h, slew, in_rise);
    bool out_rise = point.output_rise;
    std::string out_dir = out_rise ? "rise" : "fall";
    std::string in_dir = in_rise ? "rise" : "fall";

    // side inputs and edge direction, once per chain
    std::string this_chain = std::to_string(point.arc) + (out_rise ? "r" : "f");
    if (this_chain != chain || point.tstop) {
      out << "* arc " << arc.related_pin << " output " << out_dir << "\n";
      for (const std::string &pin : setup.roles.inputs)
        if (pin != arc.related_pin)
          out << constant(pin, arc.side.at(pin) ? vdd : 0.0);
      chain = this_chain;
    }

    out << "* " << point.id << "\n";
    out << "alter cload = " << num(load) << "\n";
    out << pulse(arc.related_pin, in_rise ? 0.0 : vdd, in_rise ? vdd : 0.0, ramp);

    // stop time and step from the neighbouring point, or fixed for a retry
    if (point.tstop) {
      out << "let tstop = " << num(*point.tstop) << "\n";
      out << "let tmax = " << num(*point.tmax) << "\n";
    } else {
      double load_step = point.load_index > 0 ? load - setup.grid.loads.at(point.load_index - 1) : 0.0;
      if (point.load_index == 0 && point.slew_index == 0) {
        double estimate = first_point_ohms * load;
        out << "let tstop = " << num(input_delay + ramp + 10 * estimate) << "\n";
        out << "let tmax = " << num(std::min(ramp, estimate) / step_fraction) << "\n";
      } else if (point.load_index == 0) {
        // the same load one transition lower
        out << "let tstop = " << num(input_delay + ramp) << " + 3 * tend_first\n";
        out << "let slew_est = slew_first\n";
      } else if (point.load_index == 1) {
        // one point to go on: assume the weak driver's resistance for the load step
        out << "let tstop = " << num(input_delay + ramp) << " + 2 * (tend_prev + " << num(first_point_ohms * load_step)
            << ")\n";
        out << "let slew_est = slew_prev\n";
      } else {
        // extrapolate the last two points linearly in load
        double last_step = setup.grid.loads.at(point.load_index - 1) - setup.grid.loads.at(point.load_index - 2);
        out << "let slope = (tend_prev - tend_prev2) / " << num(last_step) << "\n";
        out << "if slope < 0\n  let slope = 0\nend\n";
        out << "let tstop = " << num(input_delay + ramp) << " + 2 * (tend_prev + slope * " << num(load_step) << ")\n";
        out << "let slope = (slew_prev - slew_prev2) / " << num(last_step) << "\n";
        out << "if slope < 0\n  let slope = 0\nend\n";
        out << "let slew_est = slew_prev + slope * " << num(load_step) << "\n";
      }
      if (point.load_index > 0 || point.slew_index > 0) {
        out << "let tmax = " << num(ramp / step_fraction) << "\n";
        out << "if slew_est > 0\n  if slew_est / " << num(step_fraction) << " < tmax\n"
            << "    let tmax = slew_est / " << num(step_fraction) << "\n  end\nend\n";
      }
      out << "if tmax < " << num(step_floor) << "\n  let tmax = " << num(step_floor) << "\nend\n";
    }

    double vin = input_threshold(h, in_rise) * vdd;
    double vout = output_threshold(h, out_rise) * vdd;
    double lower_v = (out_rise ? h.slew_lower_rise : h.slew_lower_fall) * vdd;
    double upper_v = (out_rise ? h.slew_upper_rise : h.slew_upper_fall) * vdd;
    double first_v = out_rise ? lower_v : upper_v;
    double second_v = out_rise ? upper_v : lower_v;
    std::string node = lower(setup.output);
    out << "tran $&tmax $&tstop 0 $&tmax\n";
    // a crossing that is not found leaves this -1, which the reader refuses
    out << "let ts1 = -1\nlet ts2 = -1\n";
    out << "meas tran dly trig v(" << lower(arc.related_pin) << ") val=" << num(vin) << " " << in_dir
        << "=1 targ v(" << node << ") val=" << num(vout) << " " << out_dir << "=1\n";
    out << "meas tran ts1 when v(" << node << ")=" << num(first_v) << " " << out_dir << "=1\n";
    out << "meas tran ts2 when v(" << node << ")=" << num(second_v) << " " << out_dir << "=1\n";
    // supply charge and output level over the window, for the internal energy
    // The window ends at the last time point, taken by index. A find at a time
    // passed through $& can fall outside the run, because $& prints six digits
    // and a time just short of the stop time prints as the stop time itself.
    // ngspice clips an integral that ends past the last point, so the rounded
    // end is safe for the charge.
    out << "let qdd = 1\nlet vbeg = -100\n";
    out << "let last = length(time) - 1\nlet tend = time[last]\nlet vend = v(" << node << ")[last]\n";
    out << "meas tran qdd integ i(vdd) from=" << num(input_delay) << " to=$&tend\n";
    out << "meas tran vbeg find v(" << node << ") at=" << num(input_delay) << "\n";
    out << "echo \"PT " << point.id
        << " delay=$&dly first=$&ts1 second=$&ts2 tstop=$&tstop tmax=$&tmax charge=$&qdd vstart=$&vbeg"
           " vend=$&vend tend=$&tend\"\n";
    if (!point.tstop) {
      // A failed point still moves the chain on: the output had not finished by
      // its stop time, so the next point starts from that.
      out << "let tend_prev2 = tend_prev\nlet slew_prev2 = slew_prev\n";
      out << "if ts1 > 0\n  if ts2 > ts1\n"
          << "    let tend_prev = ts2 - " << num(input_delay) << "\n    let slew_prev = ts2 - ts1\n"
          << "  else\n    let tend_prev = tstop - " << num(input_delay) << "\n  end\n"
          << "else\n  let tend_prev = tstop - " << num(input_delay) << "\nend\n";
      if (point.load_index == 0)
        out << "let tend_first = tend_prev\nlet slew_first = slew_prev\n";
    }
    out << "destroy all\nsetplot const\n";
  }
  return out.str();
}

std::string cap_lines(const CellSetup &setup, const std::vector<CapRun> &runs) {
  const KitHeader &h = setup.header;
  const double vdd = setup.corner.vdd;
  std::ostringstream out;
  for (const CapRun &run : runs) {
    double ramp = full_ramp(h, run.slew, run.input_rise);
    // the source is ideal, so the input crosses its threshold at a known time
    double swing = threshold_swing(setup, run.input_rise);
    double cross = input_delay + ramp * swing / vdd;
    if (!(swing > 0 && swing < vdd))
      throw std::runtime_error(setup.cell + ": input threshold of pin " + run.pin + " leaves no window");
    double step = ramp / (2 * step_fraction);
    out << "* " << run.id << " capacitance of " << run.pin << (run.input_rise ? " rise" : " fall") << "\n";
    for (const std::string &pin : setup.roles.inputs)
      if (pin != run.pin)
        out << constant(pin, run.side.at(pin) ? vdd : 0.0);
    out << "alter cload = " << num(run.load) << "\n";
    out << pulse(run.pin, run.input_rise ? 0.0 : vdd, run.input_rise ? vdd : 0.0, ramp);
    out << "tran " << num(step) << " " << num(input_delay + ramp) << " 0 " << num(step) << "\n";
    // a failed measure leaves the preset zero, which the reader refuses
    out << "let q = 0\n";
    out << "meas tran q integ i(" << source_name(run.pin) << ") from=" << num(input_delay) << " to=" << num(cross)
        << "\n";
    out << "echo \"PC " << run.id << " charge=$&q\"\n";
    out << "destroy all\nsetplot const\n";
  }
  return out.str();
}

namespace {

std::string ports_line(const std::vector<std::string> &ports) {
  std::string line;
  for (const std::string &port : ports)
    line += (line.empty() ? "" : " ") + port;
  return line;
}

std::string source_lines(const PinRoles &roles) {
  std::string lines;
  for (const std::string &pin : roles.inputs)
    lines += source_name(pin) + " " + pin + " 0 pulse(0 0 0 1e-12 1e-12 1 2)\n";
  return lines;
}

}  // namespace

std::string sweep_deck(const std::string &template_text, const CellSetup &setup, const std::vector<Point> &points,
                       const std::vector<CapRun> &caps, const std::string &header) {
  std::map<std::string, std::string> values = {
      {"cell", setup.cell},
      {"corner", setup.corner.name},
      {"header", header},
      {"section", setup.corner.section},
      {"netlist", setup.netlist},
      {"temperature", num(setup.corner.temperature)},
      {"vdd", num(setup.corner.vdd)},
      {"sources", source_lines(setup.roles)},
      {"output", setup.output},
      {"ports", ports_line(setup.ports)},
      {"points", point_lines(setup, points) + cap_lines(setup, caps)},
  };
  return fill_template(template_text, values, "templates/arc_sweep.cir");
}

namespace {

// $& prints six significant digits, so a printed time can lie this far, as a
// share of itself, from the value the session held
constexpr double printed_precision = 1e-5;

std::string joined(const std::vector<std::string> &items) {
  std::string text;
  for (const std::string &item : items)
    text += (text.empty() ? "" : ", ") + item;
  return text;
}

}  // namespace

std::map<std::string, PointResult> read_points(const std::string &output, const CellSetup &setup,
                                               const std::vector<Point> &points) {
  std::map<std::string, const Point *> wanted;
  for (const Point &point : points)
    wanted[point.id] = &point;
  std::map<std::string, PointResult> results;
  for (const Point &point : points)
    results[point.id].fault = "the session printed no PT line";
  for (const Tagged &line : tagged_lines(output, "PT")) {
    if (line.fields.empty() || !wanted.count(line.fields[0]))
      continue;
    const Point &point = *wanted[line.fields[0]];
    PointResult result;
    std::vector<std::string> faults, missed;

    // ngspice prints nothing for a failed measure, so each field carries its name
    auto text_of = [&](const std::string &name) -> std::optional<std::string> {
      for (std::size_t k = 1; k < line.fields.size(); ++k)
        if (line.fields[k].compare(0, name.size() + 1, name + "=") == 0)
          return line.fields[k].substr(name.size() + 1);
      return std::nullopt;
    };
    auto number = [&](const std::string &name, double &value) {
      std::optional<std::string> text = text_of(name);
      if (!text)
        faults.push_back("no " + name + " field");
      else if (text->empty())
        faults.push_back(name + " not measured");
      else if (!parse_field(*text, value))
        faults.push_back(name + " garbled ('" + *text + "')");
      else
        return true;
      return false;
    };
    // a crossing the output had not reached prints empty or keeps its preset -1
    auto crossing = [&](const std::string &name, double &value) {
      std::optional<std::string> text = text_of(name);
      double printed = 0;
      if (text && (text->empty() || (parse_field(*text, printed) && printed == -1))) {
        missed.push_back(name);
        return false;
      }
      return number(name, value);
    };

    // stop time and the end of the run
    bool stop_known = number("tstop", result.tstop) && number("tmax", result.tmax);
    if (stop_known && !(result.tstop > 0 && result.tmax > 0)) {
      faults.push_back("stop time " + num(result.tstop) + " s or step " + num(result.tmax) + " s not positive");
      stop_known = false;
    }
    if (number("tend", result.window_end)) {
      if (!(result.window_end > input_delay))
        faults.push_back("run ended at " + num(result.window_end) + " s, before the input edge");
      else if (stop_known &&
               result.window_end < result.tstop - result.tmax - printed_precision * result.tstop)
        faults.push_back("run ended at " + num(result.window_end) + " s, short of its stop time " +
                         num(result.tstop) + " s");
    }

    // crossings
    double ts1 = 0, ts2 = 0;
    bool delay = crossing("delay", result.delay);
    bool first = crossing("first", ts1);
    bool second = crossing("second", ts2);
    if (delay && first && second && !(ts1 > 0 && ts2 > ts1))
      faults.push_back("slew crossings out of order (first=" + num(ts1) + " second=" + num(ts2) + ")");

    // supply charge and output levels; the presets (1 C, -100 V) stand where a measure failed
    double vdd = setup.corner.vdd;
    if (number("charge", result.charge) && !(std::fabs(result.charge) < 1e-6))
      faults.push_back("charge not measured (" + num(result.charge) + " C)");
    if (number("vstart", result.out_start) && !(std::fabs(result.out_start - 0.5 * vdd) <= vdd))
      faults.push_back("vstart not measured (" + num(result.out_start) + " V)");
    if (number("vend", result.out_end) && !(std::fabs(result.out_end - 0.5 * vdd) <= vdd))
      faults.push_back("vend off the rails (" + num(result.out_end) + " V)");
    result.charge = -result.charge;

    result.ok = faults.empty() && missed.empty();
    result.unfinished = faults.empty() && !missed.empty();
    if (!missed.empty())
      faults.push_back("no " + joined(missed) + " crossing by the stop time" +
                       (stop_known ? " of " + num(result.tstop) + " s" : ""));
    result.fault = joined(faults);
    if (result.ok) {
      result.slew = (ts2 - ts1) / setup.header.slew_derate;
      result.second_crossing = ts2;
    }
    results[point.id] = result;
  }
  return results;
}

std::map<std::string, double> read_caps(const std::string &output, const std::string &cell,
                                        const std::vector<CapRun> &runs) {
  std::map<std::string, double> printed;
  for (const Tagged &line : tagged_lines(output, "PC")) {
    double charge = 0;
    if (line.fields.size() == 2 && line.fields[1].compare(0, 7, "charge=") == 0 &&
        parse_field(line.fields[1].substr(7), charge))
      printed[line.fields[0]] = charge;
  }

  // ngspice counts a source's current from its + node through it, so a
  // rising input draws a negative charge and a falling one a positive charge
  std::map<std::string, double> charges;
  for (const CapRun &run : runs) {
    std::string where = cell + ": capacitance run " + run.id + " of pin " + run.pin + ", input " +
                        (run.input_rise ? "rise" : "fall");
    auto found = printed.find(run.id);
    if (found == printed.end() || found->second == 0)
      throw std::runtime_error(where + ", printed no charge");
    if ((found->second < 0) != run.input_rise)
      throw std::runtime_error(where + ", printed a charge of the wrong sign (" + num(found->second) + " C)");
    charges[run.id] = std::fabs(found->second);
  }
  return charges;
}

std::string levels_deck(const std::string &template_text, const std::string &cell, const std::string &netlist,
                        const std::vector<std::string> &ports, const PinRoles &roles, const CornerSpec &corner,
                        const std::string &header) {
  std::string sources, vectors;
  for (const std::string &pin : roles.inputs)
    sources += source_name(pin) + " " + pin + " 0 dc 0\n";
  std::size_t rows = std::size_t{1} << roles.inputs.size();
  for (std::size_t row = 0; row < rows; ++row) {
    for (std::size_t k = 0; k < roles.inputs.size(); ++k)
      vectors += "alter " + source_name(roles.inputs[k]) + " dc = " + num(((row >> k) & 1) ? corner.vdd : 0.0) + "\n";
    vectors += "op\n";
    // static power from every source: the supply and the inputs held high,
    // whose gate current is dissipated in the cell too
    std::string power = "-(" + num(corner.vdd) + " * i(vdd)";
    for (std::size_t k = 0; k < roles.inputs.size(); ++k)
      if ((row >> k) & 1)
        power += " + " + num(corner.vdd) + " * i(" + source_name(roles.inputs[k]) + ")";
    vectors += "let lk = " + power + ")\nlet lkdd = -" + num(corner.vdd) + " * i(vdd)\n";
    vectors += "echo \"LK " + std::to_string(row) + " power=$&lk supply=$&lkdd\"\n";
    for (const std::string &output : roles.outputs)
      vectors += "let lv = v(" + lower(output) + ")\necho \"LV " + std::to_string(row) + " " + output + " volts=$&lv\"\n";
    vectors += "destroy all\nsetplot const\n";
  }
  std::map<std::string, std::string> values = {
      {"cell", cell},           {"corner", corner.name},
      {"header", header},       {"section", corner.section},
      {"netlist", netlist},     {"temperature", num(corner.temperature)},
      {"vdd", num(corner.vdd)}, {"sources", sources},
      {"ports", ports_line(ports)}, {"vectors", vectors},
  };
  return fill_template(template_text, values, "templates/dc_levels.cir");
}

StaticPower read_leakage(const std::string &output, const std::string &cell, const PinRoles &roles) {
  std::size_t rows = std::size_t{1} << roles.inputs.size();
  StaticPower result;
  result.total.assign(rows, 0.0);
  result.supply.assign(rows, 0.0);
  std::vector<bool> seen(rows, false);
  for (const Tagged &line : tagged_lines(output, "LK")) {
    double row = 0, total = 0, supply = 0;
    if (line.fields.size() != 3 || !parse_field(line.fields[0], row) || row < 0 || row >= static_cast<double>(rows) ||
        line.fields[1].compare(0, 6, "power=") != 0 || !parse_field(line.fields[1].substr(6), total) ||
        line.fields[2].compare(0, 7, "supply=") != 0 || !parse_field(line.fields[2].substr(7), supply))
      continue;
    result.total[static_cast<std::size_t>(row)] = total;
    result.supply[static_cast<std::size_t>(row)] = supply;
    seen[static_cast<std::size_t>(row)] = true;
  }
  for (std::size_t r = 0; r < rows; ++r)
    if (!seen[r])
      throw std::runtime_error(cell + ": no leakage power for input vector " + std::to_string(r));
  return result;
}

std::map<std::string, std::vector<double>> read_levels(const std::string &output, const std::string &cell,
                                                       const PinRoles &roles) {
  std::size_t rows = std::size_t{1} << roles.inputs.size();
  std::map<std::string, std::vector<double>> volts;
  std::map<std::string, std::vector<bool>> seen;
  for (const std::string &out : roles.outputs) {
    volts[out].assign(rows, 0.0);
    seen[out].assign(rows, false);
  }
  for (const Tagged &line : tagged_lines(output, "LV")) {
    double row = 0, level = 0;
    if (line.fields.size() != 3 || !parse_field(line.fields[0], row) || !volts.count(line.fields[1]))
      continue;
    std::size_t r = static_cast<std::size_t>(row);
    if (r >= rows || line.fields[2].compare(0, 6, "volts=") != 0 || !parse_field(line.fields[2].substr(6), level))
      continue;
    volts[line.fields[1]][r] = level;
    seen[line.fields[1]][r] = true;
  }
  for (const auto &[out, flags] : seen)
    for (std::size_t r = 0; r < rows; ++r)
      if (!flags[r])
        throw std::runtime_error(cell + ": no DC level of " + out + " for input vector " + std::to_string(r));
  return volts;
}

}  // namespace pecan
