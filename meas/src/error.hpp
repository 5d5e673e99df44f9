// ----------------------------------------------------------------------------
// error.hpp : failures reported by gondo_meas
// ----------------------------------------------------------------------------
#pragma once

#include "gondo/error.hpp"

namespace gondo::meas {

using gondo::num;
using gondo::UsageError;

// The input data cannot give the asked-for figure (missing file or column,
// garbled row, no crossings, ...). The tool exits with status 1.
struct MeasError : InputError {
    using InputError::InputError;
};

}  // namespace gondo::meas
