/* =============================================================================
 * ilcm.c  bring-up library of the clock multiplier
 * ========================================================================== */

#include "ilcm.h"

#include "ilcm_regs.h"

#define ILCM_MAGIC 0x494C434Du

/* Bits that the map defines in each read-back register, the rest read as 0 */
#define STATUS_DEFINED (ILCM_STATUS_LOCK_MASK | ILCM_STATUS_CAL_FAIL_MASK | ILCM_STATUS_SLOPE_SETTLED_MASK | \
                        ILCM_STATUS_ERROR_MASK | ILCM_STATUS_ATTEMPTS_MASK | ILCM_STATUS_UNREACHABLE_MASK)
#define CODES_DEFINED  (ILCM_CODES_BAND_MASK | ILCM_CODES_DL_CODE_MASK)
#define COUNT_DEFINED  (ILCM_COUNT_HIGH_COUNT_HIGH_MASK | ILCM_COUNT_HIGH_WINDOW_MASK)

#define FIELD(data, group, field) \
    ((uint8_t)(((data) & ILCM_##group##_##field##_MASK) >> ILCM_##group##_##field##_SHIFT))

static const char *const state_names[ILCM_STATE_NAME_COUNT] = ILCM_STATE_NAMES;

/* -------------------------------------------------------------------------- */
/* Register access */
/* -------------------------------------------------------------------------- */

static int valid(const ilcm_t *device)
{
    if (device == NULL)
        return ILCM_ERR_ARGUMENT;
    if (device->magic != ILCM_MAGIC || device->read == NULL || device->write == NULL)
        return ILCM_ERR_HANDLE;
    return ILCM_OK;
}

/* A valid handle and a poll bound of at least one */
static int valid_polling(const ilcm_t *device, unsigned max_polls)
{
    int result = valid(device);

    if (result == ILCM_OK && max_polls == 0)
        return ILCM_ERR_ARGUMENT;
    return result;
}

static int read_register(ilcm_t *device, unsigned address, uint8_t *value)
{
    /* A callback that reports success without a value leaves 0xFF, which no
       register that the library checks can hold. */
    uint8_t data = 0xFFu;

    if (device->read(device->context, address, &data) != 0)
        return ILCM_ERR_BUS;
    *value = data;
    return ILCM_OK;
}

static int write_register(ilcm_t *device, unsigned address, uint8_t value)
{
    return device->write(device->context, address, value) != 0 ? ILCM_ERR_BUS : ILCM_OK;
}

static int read_checked(ilcm_t *device, unsigned address, uint8_t defined, uint8_t *value)
{
    int result = read_register(device, address, value);

    if (result != ILCM_OK)
        return result;
    return (*value & (uint8_t)~defined) != 0 ? ILCM_ERR_DATA : ILCM_OK;
}

static int read_state(ilcm_t *device, uint8_t *state)
{
    uint8_t data;
    int     result = read_register(device, ILCM_STATE, &data);

    if (result != ILCM_OK)
        return result;
    *state = FIELD(data, STATE, STATE);
    if (*state >= ILCM_STATE_NAME_COUNT || state_names[*state] == NULL)
        return ILCM_ERR_DATA;
    return ILCM_OK;
}

static int verify(ilcm_t *device, unsigned address, uint8_t expected)
{
    uint8_t data;
    int     result = read_register(device, address, &data);

    if (result != ILCM_OK)
        return result;
    return data == expected ? ILCM_OK : ILCM_ERR_VERIFY;
}

static int check_error_flag(ilcm_t *device)
{
    uint8_t data;
    int     result = read_checked(device, ILCM_STATUS, STATUS_DEFINED, &data);

    if (result != ILCM_OK)
        return result;
    return FIELD(data, STATUS, ERROR) ? ILCM_ERR_REJECTED : ILCM_OK;
}

/* -------------------------------------------------------------------------- */
/* Status */
/* -------------------------------------------------------------------------- */

/* The count is held in two registers that change together at the end of a
   window. The high register is read on both sides of the low one, and the low
   one again when the high one moved, so that a window ending between the reads
   never gives a torn value. */
static int read_count(ilcm_t *device, uint8_t *low, uint8_t *high)
{
    uint8_t before;
    int     result;

    if ((result = read_checked(device, ILCM_COUNT_HIGH, COUNT_DEFINED, &before)) != ILCM_OK)
        return result;
    if ((result = read_register(device, ILCM_COUNT_LOW, low)) != ILCM_OK)
        return result;
    if ((result = read_checked(device, ILCM_COUNT_HIGH, COUNT_DEFINED, high)) != ILCM_OK)
        return result;
    if (*high != before)
        result = read_register(device, ILCM_COUNT_LOW, low);
    return result;
}

static int collect(ilcm_t *device, ilcm_status_t *status)
{
    uint8_t status_data, state_data, codes, vrefc, low, high, ones1, ones2;
    int     result;

    if ((result = read_checked(device, ILCM_STATUS, STATUS_DEFINED, &status_data)) != ILCM_OK)
        return result;
    if ((result = read_register(device, ILCM_STATE, &state_data)) != ILCM_OK)
        return result;
    if ((result = read_checked(device, ILCM_CODES, CODES_DEFINED, &codes)) != ILCM_OK)
        return result;
    if ((result = read_checked(device, ILCM_VREFC, ILCM_VREFC_VREFC_MASK, &vrefc)) != ILCM_OK)
        return result;
    if ((result = read_count(device, &low, &high)) != ILCM_OK)
        return result;
    if ((result = read_checked(device, ILCM_DER1_ONES, ILCM_DER1_ONES_DER1_ONES_MASK, &ones1)) != ILCM_OK)
        return result;
    if ((result = read_checked(device, ILCM_DER2_ONES, ILCM_DER2_ONES_DER2_ONES_MASK, &ones2)) != ILCM_OK)
        return result;

    status->lock          = FIELD(status_data, STATUS, LOCK);
    status->cal_fail      = FIELD(status_data, STATUS, CAL_FAIL);
    status->slope_settled = FIELD(status_data, STATUS, SLOPE_SETTLED);
    status->error         = FIELD(status_data, STATUS, ERROR);
    status->attempts      = FIELD(status_data, STATUS, ATTEMPTS);
    status->unreachable   = FIELD(status_data, STATUS, UNREACHABLE);
    status->state         = FIELD(state_data, STATE, STATE);
    status->injection     = FIELD(state_data, STATE, INJECTION);
    status->acquisition   = FIELD(state_data, STATE, ACQUISITION);
    status->polarity      = FIELD(state_data, STATE, POLARITY);
    status->stalled       = FIELD(state_data, STATE, STALLED);
    status->band          = FIELD(codes, CODES, BAND);
    status->dl_code       = FIELD(codes, CODES, DL_CODE);
    status->vrefc         = FIELD(vrefc, VREFC, VREFC);
    status->window        = FIELD(high, COUNT_HIGH, WINDOW);
    status->count         = (uint16_t)(FIELD(high, COUNT_HIGH, COUNT_HIGH) << 8 | low);
    status->der1_ones     = FIELD(ones1, DER1_ONES, DER1_ONES);
    status->der2_ones     = FIELD(ones2, DER2_ONES, DER2_ONES);
    status->polls         = 0;

    if (status->state >= ILCM_STATE_NAME_COUNT || state_names[status->state] == NULL)
        return ILCM_ERR_DATA;
    return ILCM_OK;
}

/* The full status is copied out only when every read of it succeeded, so a
   failed port leaves the caller's status untouched. */
static int finish(ilcm_t *device, int outcome, uint32_t polls, ilcm_status_t *status)
{
    ilcm_status_t fresh;
    int           result = collect(device, &fresh);

    if (result != ILCM_OK)
        return result;
    fresh.polls = polls;
    if (status != NULL)
        *status = fresh;
    return outcome;
}

/* -------------------------------------------------------------------------- */
/* Calls */
/* -------------------------------------------------------------------------- */

int ilcm_init(ilcm_t *device, ilcm_read_fn read, ilcm_write_fn write, void *context)
{
    if (device == NULL || read == NULL || write == NULL)
        return ILCM_ERR_ARGUMENT;
    device->read    = read;
    device->write   = write;
    device->context = context;
    device->magic   = ILCM_MAGIC;
    return ILCM_OK;
}

int ilcm_power_up(ilcm_t *device, unsigned max_polls)
{
    static const struct {
        unsigned address;
        uint8_t  value;
    } ratios[] = {
        {ILCM_M2,          ILCM_M2_M2_RESET},
        {ILCM_M3,          ILCM_M3_M3_RESET},
        {ILCM_DER2_WINDOW, ILCM_DER2_WINDOW_DER2_WINDOW_RESET},
    };
    uint8_t  state;
    unsigned poll, index;
    int      result = valid_polling(device, max_polls);

    if (result != ILCM_OK)
        return result;

    /* Port check */
    if ((result = read_state(device, &state)) != ILCM_OK)
        return result;

    /* Analog enables off */
    if ((result = write_register(device, ILCM_CTRL, 0)) != ILCM_OK)
        return result;
    for (poll = 0; poll < max_polls; poll++) {
        if ((result = read_state(device, &state)) != ILCM_OK)
            return result;
        if (state == ILCM_STATE_OFF)
            break;
    }
    if (state != ILCM_STATE_OFF)
        return ILCM_ERR_TIMEOUT;

    /* Error flag and gating ratios */
    if ((result = write_register(device, ILCM_STATUS, ILCM_STATUS_ERROR_MASK)) != ILCM_OK)
        return result;
    for (index = 0; index < sizeof ratios / sizeof ratios[0]; index++)
        if ((result = write_register(device, ratios[index].address, ratios[index].value)) != ILCM_OK)
            return result;

    /* Read-back */
    if ((result = verify(device, ILCM_CTRL, 0)) != ILCM_OK)
        return result;
    for (index = 0; index < sizeof ratios / sizeof ratios[0]; index++)
        if ((result = verify(device, ratios[index].address, ratios[index].value)) != ILCM_OK)
            return result;
    return check_error_flag(device);
}

int ilcm_enable_calibration(ilcm_t *device, unsigned mode, unsigned loops)
{
    uint8_t ctrl = ILCM_CTRL_ENABLE_MASK;
    int     result = valid(device);

    if (result != ILCM_OK)
        return result;
    if (mode < ILCM_MODE_MODE_MIN || mode > ILCM_MODE_MODE_MAX)
        return ILCM_ERR_MODE;
    if ((loops & ~ILCM_LOOPS_ALL) != 0)
        return ILCM_ERR_ARGUMENT;

    if (loops & ILCM_LOOP_FREQUENCY)
        ctrl |= ILCM_CTRL_CAL_FREQ_MASK;
    if (loops & ILCM_LOOP_OFFSET)
        ctrl |= ILCM_CTRL_CAL_OFFSET_MASK;
    if (loops & ILCM_LOOP_SLOPE)
        ctrl |= ILCM_CTRL_CAL_SLOPE_MASK;

    /* With enable clear the mode write only loads the register, and setting
       enable then starts the sequence once in that mode. A running sequence
       restarts at the mode write instead. */
    if ((result = write_register(device, ILCM_MODE, (uint8_t)(mode << ILCM_MODE_MODE_SHIFT))) != ILCM_OK)
        return result;
    if ((result = write_register(device, ILCM_CTRL, ctrl)) != ILCM_OK)
        return result;

    /* Read-back */
    if ((result = verify(device, ILCM_MODE, (uint8_t)(mode << ILCM_MODE_MODE_SHIFT))) != ILCM_OK)
        return result;
    if ((result = verify(device, ILCM_CTRL, ctrl)) != ILCM_OK)
        return result;
    return check_error_flag(device);
}

int ilcm_band_search(ilcm_t *device, unsigned max_polls, ilcm_status_t *status)
{
    uint8_t  state = ILCM_STATE_OFF;
    unsigned poll;
    int      result = valid_polling(device, max_polls);

    if (result != ILCM_OK)
        return result;

    for (poll = 1; poll <= max_polls; poll++) {
        if ((result = read_state(device, &state)) != ILCM_OK)
            return result;
        switch (state) {
        case ILCM_STATE_OFF:
        case ILCM_STATE_MANUAL:
            return finish(device, ILCM_ERR_DISABLED, poll, status);
        case ILCM_STATE_FAIL:
            return finish(device, ILCM_ERR_CAL_FAIL, poll, status);
        case ILCM_STATE_OFFSET:
        case ILCM_STATE_INJECT:
        case ILCM_STATE_DROP:
        case ILCM_STATE_ACQUIRE:
        case ILCM_STATE_REOFFSET:
        case ILCM_STATE_TRACK:
        case ILCM_STATE_RETUNE:
            return finish(device, ILCM_OK, poll, status);
        default:
            break;
        }
    }
    return finish(device, ILCM_ERR_TIMEOUT, max_polls, status);
}

int ilcm_wait_lock(ilcm_t *device, unsigned max_polls, ilcm_status_t *status)
{
    uint8_t  state, data;
    unsigned poll;
    int      result = valid_polling(device, max_polls);

    if (result != ILCM_OK)
        return result;

    if ((result = read_state(device, &state)) != ILCM_OK)
        return result;
    if (state == ILCM_STATE_OFF || state == ILCM_STATE_MANUAL)
        return finish(device, ILCM_ERR_DISABLED, 0, status);

    for (poll = 1; poll <= max_polls; poll++) {
        if ((result = read_checked(device, ILCM_STATUS, STATUS_DEFINED, &data)) != ILCM_OK)
            return result;
        if (FIELD(data, STATUS, LOCK))
            return finish(device, ILCM_OK, poll, status);
        if (FIELD(data, STATUS, CAL_FAIL))
            return finish(device, ILCM_ERR_CAL_FAIL, poll, status);
    }
    return finish(device, ILCM_ERR_TIMEOUT, max_polls, status);
}

int ilcm_read_status(ilcm_t *device, ilcm_status_t *status)
{
    int result = valid(device);

    if (result != ILCM_OK)
        return result;
    if (status == NULL)
        return ILCM_ERR_ARGUMENT;
    return finish(device, ILCM_OK, 0, status);
}

/* -------------------------------------------------------------------------- */
/* Names and sizes */
/* -------------------------------------------------------------------------- */

const char *ilcm_error_text(int code)
{
    switch (code) {
    case ILCM_OK:            return "no error";
    case ILCM_ERR_ARGUMENT:  return "null pointer, zero poll bound or unknown loop bit in the call";
    case ILCM_ERR_HANDLE:    return "handle not initialised";
    case ILCM_ERR_MODE:      return "mode is not 5, 6 or 7";
    case ILCM_ERR_BUS:       return "a register access failed";
    case ILCM_ERR_TIMEOUT:   return "poll bound reached";
    case ILCM_ERR_DATA:      return "a register read a value outside the map";
    case ILCM_ERR_VERIFY:    return "a written register read back another value";
    case ILCM_ERR_REJECTED:  return "the register block rejected a write";
    case ILCM_ERR_DISABLED:  return "the sequence is off or in the manual override";
    case ILCM_ERR_CAL_FAIL:  return "calibration failed (CAL_FAIL)";
    default:                 return "unknown error code";
    }
}

const char *ilcm_state_name(unsigned state)
{
    if (state >= ILCM_STATE_NAME_COUNT || state_names[state] == NULL)
        return NULL;
    return state_names[state];
}

size_t ilcm_handle_size(void)
{
    return sizeof(ilcm_t);
}

size_t ilcm_status_size(void)
{
    return sizeof(ilcm_status_t);
}
