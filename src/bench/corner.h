// The corner a device bench runs at: its name from --corner or, under
// signoff, from SIGNOFF_CORNER, the kit header of that corner, and PECAN's
// library written for it.
#pragma once

#include <string>

#include "liberty/header.h"
#include "spice/kit.h"

namespace pecan {

struct BenchCorner {
  KitCorner kit;
  KitHeader header;
  CornerSpec spec;
  std::string library;                  // PECAN's Liberty of this corner
};

struct BenchCornerRequest {
  std::string pdk_root;
  std::string corner;                   // --corner; empty when not given
  std::string library;                  // --lib; empty when not given
  std::string library_dir;              // --lib-dir; used when --lib is not given
  // signoff's settings, empty when not set
  std::string signoff_corner, signoff_vdd, signoff_temperature;
};

// Resolves the corner (--corner, else SIGNOFF_CORNER, else tt) and its
// library (--lib, else the corner's file in --lib-dir). Throws for an unknown
// corner, a --corner that differs from SIGNOFF_CORNER, a SIGNOFF_VDD or
// SIGNOFF_TEMP that is not the corner's, no library given, and a library whose
// nom_voltage or nom_temperature is not the corner's.
BenchCorner bench_corner(const BenchCornerRequest &request);

// A library's nom_voltage and nom_temperature against the corner's; throws
// naming the file, the attribute and the corner.
void check_library_corner(const std::string &library, const CornerSpec &corner);

}  // namespace pecan
