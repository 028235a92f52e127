#pragma once

#include <string>

namespace pecan {

// SHA-256 of bytes, as 64 lowercase hex digits.
std::string sha256_hex(const std::string &bytes);

}  // namespace pecan
